* pulsegen testbench: width, delay and supply pushing at the switch gate
.include header.spice
.include params.spice
.include cells.spice

.param period=6.4n
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* REFERENCE
Vref src 0 pulse(0 {vddd} 1n 50p 50p {period/2-50p} {period})
Rsource src pad 50
Xpad pad 0 cparasitic c=300f   $ bond pad and ESD
Xrefrx pad refclk vddd 0 refrx
Xrefroute refclk 0 cparasitic c=30f $ 300 um route

* CONTROLS
Vpw0 pw0 0 0
Vpw1 pw1 0 0
Vinj inj_en 0 {vddd}
Ven en 0 {vddd}
Ibias vdda ibias 100u

Xdut refclk pw0 pw1 inj_en ibias en inj_b injrep vdda vddd 0 pulsegen

* SWITCH STAND-IN
* the ring's stage-0 switch, both sides held 0.17 V below vdda and 10 mV apart
* Half the difference of the two side currents is the conduction current, because the
* gate's displacement current leaves through both sides alike.
Xroute inj_b 0 cparasitic c=15f $ 150 um route to the ring
Xswitch sw_d inj_b sw_s vdda sg13_hv_pmos w=40u l=0.4u ng=8
Vsw_p vdda sw_s 0.17
Vsw_n vdda sw_d 0.18

* injrep goes to the divider and the enable block
Xn_rep rep_load injrep 0 0 sg13_lv_nmos w=1u l=0.13u
Xp_rep rep_load injrep vddd vddd sg13_lv_pmos w=2u l=0.13u ng=2
Xrep_wire injrep 0 cparasitic c=20f $ 200 um route

.options method=trap
.tran 2p 21n 0

.control
let code = 0
while code < 4
  if code = 0
    alter Vpw0 dc=0
    alter Vpw1 dc=0
  end
  if code = 1
    alter Vpw0 dc=1.2
    alter Vpw1 dc=0
  end
  if code = 2
    alter Vpw0 dc=0
    alter Vpw1 dc=1.2
  end
  if code = 3
    alter Vpw0 dc=1.2
    alter Vpw1 dc=1.2
  end
  let step = 0
  while step < 3
    let supply = 2.45 + 0.05*step
    alter Vdda dc=$&supply
    run
    let isw = (i(Vsw_p) - i(Vsw_n))/2
    meas tran t_ref when v(refclk)=0.6 rise=3
    meas tran i_peak max isw from=13.5n to=18n
    let i_half = i_peak/2
    meas tran t_on when isw=$&i_half rise=1 from=13.5n
    meas tran t_off when isw=$&i_half fall=1 from=13.5n
    let gate_half = supply/2
    meas tran t_gate_fall when v(inj_b)=$&gate_half fall=1 from=13.5n
    meas tran t_gate_rise when v(inj_b)=$&gate_half rise=1 from=13.5n
    meas tran t_rep_rise when v(injrep)=0.6 rise=1 from=13.5n
    meas tran t_rep_fall when v(injrep)=0.6 fall=1 from=13.5n
    meas tran i_vdda avg i(Vdda) from=7.6n to=14n
    meas tran i_vddd avg i(Vddd) from=7.6n to=14n
    let width = (t_off - t_on)*1e12
    let delay = (t_on - t_ref)*1e12
    if step = 0
      set delay_low = $&delay
      set release_low = $&t_off
      set ref_low = $&t_ref
    end
    if step = 2
      let pushing = (delay - $delay_low)/0.1
      let release_pushing = ((t_off - t_ref) - ($release_low - $ref_low))*1e12/0.1
      echo pushing_ps_per_v_pw$&code = $&pushing
      echo release_pushing_ps_per_v_pw$&code = $&release_pushing
    end
    if step = 1
      let gate_width = (t_gate_rise - t_gate_fall)*1e12
      let rep_width = (t_rep_fall - t_rep_rise)*1e12
      let rep_delay = (t_rep_rise - t_gate_fall)*1e12
      let peak_ma = i_peak*1e3
      let vdda_ma = -i_vdda*1e3
      let vddd_ua = -i_vddd*1e6
      echo width_ps_pw$&code = $&width
      echo delay_ps_pw$&code = $&delay
      echo gate_width_ps_pw$&code = $&gate_width
      echo injrep_width_ps_pw$&code = $&rep_width
      echo injrep_lag_ps_pw$&code = $&rep_delay
      echo switch_peak_ma_pw$&code = $&peak_ma
      echo vdda_ma_pw$&code = $&vdda_ma
      echo vddd_ua_pw$&code = $&vddd_ua
    end
    let step = step + 1
  end
  let code = code + 1
end

* INJECTION OFF AND STANDBY
alter Vdda dc=2.5
alter Vinj dc=0
run
meas tran gate_min min v(inj_b) from=7n to=21n
echo inj_b_min_disabled_v = $&gate_min
alter Vinj dc=1.2
alter Ven dc=0
alter Ibias dc=0
run
meas tran gate_min_standby min v(inj_b) from=7n to=21n
meas tran i_vdda_standby avg i(Vdda) from=7.6n to=20.4n
meas tran i_vddd_standby avg i(Vddd) from=7.6n to=20.4n
let standby_uw = -(i_vdda_standby*2.5 + i_vddd_standby*1.2)*1e6
echo inj_b_min_standby_v = $&gate_min_standby
echo standby_uw = $&standby_uw
.endc
.end
