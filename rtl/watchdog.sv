// Flags a stopped reference by counting divclk cycles that see no reference activity.
module watchdog #(
  parameter int LIMIT = 32          // divclk cycles, about 0.2 us at 156 MHz
) (
  input  logic refclk,
  input  logic divclk,
  input  logic rst_n,
  output logic stopped
);

  // REFERENCE ACTIVITY
  // A divide-by-8 toggle is watched instead of refclk itself, because divclk
  // can run slower than twice the reference and would alias a faster toggle.
  logic [2:0] reference_count;

  always_ff @(posedge refclk or negedge rst_n)
    if (!rst_n)
      reference_count <= '0;
    else
      reference_count <= reference_count + 1'b1;

  // DIVCLK SIDE
  logic [2:0] toggle_sync;
  logic [5:0] quiet;

  always_ff @(posedge divclk or negedge rst_n)
    if (!rst_n) begin
      toggle_sync <= '0;
      quiet       <= '0;
      stopped     <= 1'b0;
    end else begin
      toggle_sync <= {toggle_sync[1:0], reference_count[2]};
      if (toggle_sync[2] != toggle_sync[1]) begin
        quiet   <= '0;
        stopped <= 1'b0;
      end else if (quiet != 6'(LIMIT)) begin
        quiet <= quiet + 1'b1;
      end else
        stopped <= 1'b1;
    end

endmodule
