* bias and DAC at their operating point: settled outputs, enabled and standby power
.include header.spice
.param code=0
.include params.spice
.include cells.spice
.include stdcell.spice
.include bias_loads.sp

* SUPPLIES
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vsen sen 0 {vddd}
vshold shold 0 0

.control
op
let ring_ua = i(v.xl1.vsense)*1e6
let buf_ua = i(v.xl2.vsense)*1e6
let pg_ua = i(v.xl3.vsense)*1e6
let div_ua = i(v.xl4.vsense)*1e6
let en_ua = i(v.xl5.vsense)*1e6
let dac_ua = i(vsense_dac)*1e6
let enabled_uw = i(va_bias)*v(vdda)*1e6 + i(vd_bias)*v(vddd)*1e6
let dac_enabled_uw = i(va_dac)*v(vdda)*1e6 + i(vd_dac)*v(vddd)*1e6
let vtune_v = v(vtune)
let core_g_v = v(xbias.core_g)
let ctat_g_v = v(xbias.ctat_g)
let pgate_v = v(xdac.pgate)
echo "ring_ua = $&ring_ua"
echo "buf_ua = $&buf_ua"
echo "pg_ua = $&pg_ua"
echo "div_ua = $&div_ua"
echo "en_ua = $&en_ua"
echo "dac_ua = $&dac_ua"
echo "enabled_uw = $&enabled_uw"
echo "dac_enabled_uw = $&dac_enabled_uw"
echo "vtune_v = $&vtune_v"
echo "core_g_v = $&core_g_v"
echo "ctat_g_v = $&ctat_g_v"
echo "pgate_v = $&pgate_v"

alter vsen dc=0
op
let standby_uw = i(va_bias)*v(vdda)*1e6 + i(vd_bias)*v(vddd)*1e6
let dac_standby_uw = i(va_dac)*v(vdda)*1e6 + i(vd_dac)*v(vddd)*1e6
echo "standby_uw = $&standby_uw"
echo "dac_standby_uw = $&dac_standby_uw"
.endc
.end
