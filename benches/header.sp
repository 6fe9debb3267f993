* header access drop, sleep entry, sleep current and wake inrush
.include ../cells/header.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply through its source impedance, with on-chip decoupling
vsupply vdd_src 0 {vdd}
xsupply_r vdd_src vdd Rparasitic r=2
xdecap vdd 0 cap_cmim w=70u l=70u
vio vdd_io 0 {vdd}

* ammeters on the header supply, the header gates and the driver supply
vihdr vdd vdd_hdr 0
vidrv vdd vdd_drv 0
vismall small_n small_n_hdr 0
vibig big_n big_n_hdr 0
viclamp vclamp vclamp_hdr 0

* sleep grant, high from 60 ns to 660 ns
vgrant_src grant_src 0 pwl(0 0 59.975n 0 60.025n {vdd} 659.975n {vdd} 660.025n 0)
xgrant grant grant_src vdd_io 0 sg13g2_buf_1
xgrant_n grant_n grant_src vdd_io 0 sg13g2_inv_1

* header drivers, copied from the header and rail clamp gates of sleep_control
* vvdd sensor, trips near 0.75 of vdd
xvhi_p vvdd_low vvdd vdd_drv vdd_drv sg13_lv_pmos w=1.20u l=0.13u
xvhi_n vvdd_low vvdd 0 0 sg13_lv_nmos w=0.15u l=0.50u
xvok_p vvdd_ok vvdd_low vdd_drv vdd_drv sg13_lv_pmos w=0.45u l=0.13u
xvok_n vvdd_ok vvdd_low 0 0 sg13_lv_nmos w=0.30u l=0.13u

* clamp gate, NAND3 and inverter
xvcl_p1 vclamp_n grant vdd_drv vdd_drv sg13_lv_pmos w=0.45u l=0.13u
xvcl_p2 vclamp_n small_n vdd_drv vdd_drv sg13_lv_pmos w=0.45u l=0.13u
xvcl_p3 vclamp_n big_n vdd_drv vdd_drv sg13_lv_pmos w=0.45u l=0.13u
xvcl_n1 vclamp_n grant vcl_s1 0 sg13_lv_nmos w=0.40u l=0.13u
xvcl_n2 vcl_s1 small_n vcl_s2 0 sg13_lv_nmos w=0.40u l=0.13u
xvcl_n3 vcl_s2 big_n 0 0 sg13_lv_nmos w=0.40u l=0.13u
xvclb_p vclamp vclamp_n vdd_drv vdd_drv sg13_lv_pmos w=1.80u l=0.13u
xvclb_n vclamp vclamp_n 0 0 sg13_lv_nmos w=1.20u l=0.13u

* small stage gate, NAND2
xhsm_p1 small_n grant_n vdd_drv vdd_drv sg13_lv_pmos w=0.90u l=0.13u
xhsm_p2 small_n vclamp_n vdd_drv vdd_drv sg13_lv_pmos w=0.90u l=0.13u
xhsm_n1 small_n grant_n hsm_s1 0 sg13_lv_nmos w=0.60u l=0.13u
xhsm_n2 hsm_s1 vclamp_n 0 0 sg13_lv_nmos w=0.60u l=0.13u

* large stage gate, NAND3 with a weak series pull-down
xhbg_p1 big_n grant_n vdd_drv vdd_drv sg13_lv_pmos w=3.00u l=0.13u
xhbg_p2 big_n vclamp_n vdd_drv vdd_drv sg13_lv_pmos w=3.00u l=0.13u
xhbg_p3 big_n vvdd_ok vdd_drv vdd_drv sg13_lv_pmos w=3.00u l=0.13u
xhbg_n1 big_n grant_n hbg_s1 0 sg13_lv_nmos w=1.20u l=0.13u
xhbg_n2 hbg_s1 vclamp_n hbg_s2 0 sg13_lv_nmos w=1.20u l=0.13u
xhbg_n3 hbg_s2 vvdd_ok 0 0 sg13_lv_nmos w=1.20u l=0.13u

xdut small_n_hdr big_n_hdr vclamp_hdr vvdd vdd_hdr 0 header

* gated periphery, 1 pF and the access current
* The sink is sized for about 4 mA peak at tt, the precharge of 16 columns plus
* the drivers. Pulses of 0.3 ns at 10, 30 and 50 ns, none while vvdd ramps.
xload vvdd 0 cparasitic c=1p
vaccess_src access_src 0 pwl(0 0 9.975n 0 10.025n {vdd} 10.225n {vdd} 10.275n 0
+ 29.975n 0 30.025n {vdd} 30.225n {vdd} 30.275n 0
+ 49.975n 0 50.025n {vdd} 50.225n {vdd} 50.275n 0)
xaccess access access_src vdd_io 0 sg13g2_buf_4
visink vvdd sink_d 0
xsink sink_d access 0 0 sg13_lv_nmos w=8u l=0.13u ng=2

.tran 10p 700n 0 0.5n

.control
run

* levels
meas tran supply find v(vdd_src) at=1n
let half = 0.5 * supply
let v95 = 0.95 * supply
let low = 0.1 * supply

* drop in the access pulses
let sag = v(vdd) - v(vvdd)
meas tran drop max sag from=5n to=58n
meas tran sink_peak max i(visink) from=5n to=58n

* sleep entry
meas tran t_vclamp when v(vclamp)=$&half rise=1 td=55n
meas tran t_low when v(vvdd)=0.1 fall=1 td=55n

* sleep current, long after entry
* The gate currents come from the drivers' supply but are the header's own, so
* they are counted with it.
let sleep_all = i(vihdr) + i(vismall) + i(vibig) + i(viclamp)
meas tran sleep_hdr avg sleep_all from=460n to=660n
meas tran sleep_drv avg i(vidrv) from=460n to=660n
meas tran sleep_level avg v(vvdd) from=460n to=660n

* wake
meas tran inrush max i(vihdr) from=655n to=700n
meas tran t_small when v(small_n)=$&half fall=1 td=655n
meas tran t_95 when v(vvdd)=$&v95 rise=1 td=655n
meas tran t_big when v(big_n)=$&half fall=1 td=655n
meas tran t_big_on when v(big_n)=$&low fall=1 td=655n

let ir_drop_pct = 100 * drop / supply
let i_access_ma = sink_peak * 1e3
let t_clamp_ns = (t_low - t_vclamp) * 1e9
let i_sleep_na = sleep_hdr * 1e9
let i_sleep_drivers_na = sleep_drv * 1e9
let vvdd_sleep_mv = sleep_level * 1e3
let inrush_ma = inrush * 1e3
let t_vvdd95_ns = (t_95 - t_small) * 1e9
let t_big_ns = (t_big - t_small) * 1e9
let t_big_on_ns = (t_big_on - t_small) * 1e9

echo "ir_drop_pct = $&ir_drop_pct"
echo "i_access_ma = $&i_access_ma"
echo "t_clamp_ns = $&t_clamp_ns"
echo "i_sleep_na = $&i_sleep_na"
echo "i_sleep_drivers_na = $&i_sleep_drivers_na"
echo "vvdd_sleep_mv = $&vvdd_sleep_mv"
echo "inrush_ma = $&inrush_ma"
echo "t_vvdd95_ns = $&t_vvdd95_ns"
echo "t_big_ns = $&t_big_ns"
echo "t_big_on_ns = $&t_big_on_ns"
.endc

.end
