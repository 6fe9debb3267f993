* row decoder, address 15 then 6, idle, sleep and wake
.include ../cells/row_decoder.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}

* header and vvdd clamp
xheader vvdd clamp vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10
xvclamp vvdd clamp 0 0 sg13_lv_nmos w=2u l=0.13u

* The 0.5 pF is an estimate for the rest of the gated periphery. With the header
* alone, vvdd sags by about 45 mV in an access at tt.
xvload vvdd 0 cparasitic c=500f

* ammeters on the block's supplies
vivvdd vvdd vvdd_dut 0
vivdd vdd vdd_dut 0

* address latches, inverted at their inputs
va0 a0_in 0 pwl(0 0 8n 0 8.05n {vdd})
va1 a1_in 0 0
va2 a2_in 0 0
va3 a3_in 0 pwl(0 0 8n 0 8.05n {vdd})
xla0 a0 a0_in vvdd 0 sg13g2_inv_1
xla1 a1 a1_in vvdd 0 sg13g2_inv_1
xla2 a2 a2_in vvdd 0 sg13g2_inv_1
xla3 a3 a3_in vvdd 0 sg13g2_inv_1

* access pulses
ven en_in 0 pwl(0 0 2n 0 2.05n {vdd} 2.8n {vdd} 2.85n 0 9.5n 0 9.55n {vdd} 10.3n {vdd} 10.35n 0)
xben wl_en en_in vvdd 0 sg13g2_buf_4

* sleep from 12 ns to 60 ns
vclamp clamp_in 0 pwl(0 0 12n 0 12.05n {vdd} 60n {vdd} 60.05n 0)
xbclamp clamp clamp_in vdd 0 sg13g2_buf_4

xdut a0 a1 a2 a3 wl_en vvdd_dut clamp
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl
+ vvdd_dut vdd_dut 0 row_decoder

* bitcell access gates and wire on every wordline
xl0 0 wl0 0 0 sg13_lv_nmos w=6.4u l=0.13u
xl1 0 wl1 0 0 sg13_lv_nmos w=6.4u l=0.13u
xl2 0 wl2 0 0 sg13_lv_nmos w=6.4u l=0.13u
xl3 0 wl3 0 0 sg13_lv_nmos w=6.4u l=0.13u
xl4 0 wl4 0 0 sg13_lv_nmos w=6.4u l=0.13u
xl5 0 wl5 0 0 sg13_lv_nmos w=6.4u l=0.13u
xl6 0 wl6 0 0 sg13_lv_nmos w=6.4u l=0.13u
xl7 0 wl7 0 0 sg13_lv_nmos w=6.4u l=0.13u
xl8 0 wl8 0 0 sg13_lv_nmos w=6.4u l=0.13u
xl9 0 wl9 0 0 sg13_lv_nmos w=6.4u l=0.13u
xl10 0 wl10 0 0 sg13_lv_nmos w=6.4u l=0.13u
xl11 0 wl11 0 0 sg13_lv_nmos w=6.4u l=0.13u
xl12 0 wl12 0 0 sg13_lv_nmos w=6.4u l=0.13u
xl13 0 wl13 0 0 sg13_lv_nmos w=6.4u l=0.13u
xl14 0 wl14 0 0 sg13_lv_nmos w=6.4u l=0.13u
xl15 0 wl15 0 0 sg13_lv_nmos w=6.4u l=0.13u
xlr 0 rwl 0 0 sg13_lv_nmos w=6.4u l=0.13u
xw0 wl0 0 cparasitic c=10f
xw1 wl1 0 cparasitic c=10f
xw2 wl2 0 cparasitic c=10f
xw3 wl3 0 cparasitic c=10f
xw4 wl4 0 cparasitic c=10f
xw5 wl5 0 cparasitic c=10f
xw6 wl6 0 cparasitic c=10f
xw7 wl7 0 cparasitic c=10f
xw8 wl8 0 cparasitic c=10f
xw9 wl9 0 cparasitic c=10f
xw10 wl10 0 cparasitic c=10f
xw11 wl11 0 cparasitic c=10f
xw12 wl12 0 cparasitic c=10f
xw13 wl13 0 cparasitic c=10f
xw14 wl14 0 cparasitic c=10f
xw15 wl15 0 cparasitic c=10f
xwr rwl 0 cparasitic c=10f

.tran 5p 66n 0 20p

.control
run

* levels
meas tran supply find v(vdd) at=1n
let half = 0.5 * supply
let low = 0.1 * supply
let high = 0.9 * supply

* access to row 15
meas tran t_wl trig v(wl_en) val=$&half rise=1 targ v(wl15) val=$&half rise=1
meas tran t_wl15 when v(wl15)=$&half rise=1
meas tran t_rwl when v(rwl)=$&half rise=1
meas tran t_rise trig v(wl15) val=$&low rise=1 targ v(wl15) val=$&high rise=1
meas tran t_fall trig v(wl_en) val=$&half fall=1 targ v(wl15) val=$&half fall=1

* access to row 6
meas tran t_wl6 trig v(wl_en) val=$&half rise=2 targ v(wl6) val=$&half rise=1

* peaks of every wordline in each half
let wrong = 0
let missed = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran first max v(wl$row) from=0 to=8.5n
  meas tran second max v(wl$row) from=8.5n to=66n
  if $row = 15
    let missed = missed + (first lt half)
  else
    let wrong = wrong + (first gt half)
  end
  if $row = 6
    let missed = missed + (second lt half)
  else
    let wrong = wrong + (second gt half)
  end
end

* supply currents, idle and in sleep
meas tran idle_vvdd avg i(vivvdd) from=6n to=7.5n
meas tran idle_vdd avg i(vivdd) from=6n to=7.5n
meas tran sleep_vvdd avg i(vivvdd) from=50n to=60n
meas tran sleep_vdd avg i(vivdd) from=50n to=60n
meas tran sleep_level avg v(vvdd) from=50n to=60n

* wordlines while vvdd comes back
let glitch = 0
foreach line wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl
  meas tran peak max v($line) from=60n to=66n
  if peak gt glitch
    let glitch = peak
  end
end

let t_wl_ns = t_wl * 1e9
let t_wl6_ns = t_wl6 * 1e9
let t_fall_ns = t_fall * 1e9
let skew_ps = (t_rwl - t_wl15) * 1e12
let t_rise_ps = t_rise * 1e12
let i_idle_vvdd_pa = idle_vvdd * 1e12
let i_idle_vdd_pa = idle_vdd * 1e12
let i_sleep_vvdd_pa = sleep_vvdd * 1e12
let i_sleep_vdd_pa = sleep_vdd * 1e12
let vvdd_sleep_mv = sleep_level * 1e3
let wake_glitch_mv = glitch * 1e3

echo "t_wl_ns = $&t_wl_ns"
echo "t_wl6_ns = $&t_wl6_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "skew_ps = $&skew_ps"
echo "t_rise_ps = $&t_rise_ps"
echo "wrong_rows = $&wrong"
echo "missed_rows = $&missed"
echo "i_idle_vvdd_pa = $&i_idle_vvdd_pa"
echo "i_idle_vdd_pa = $&i_idle_vdd_pa"
echo "i_sleep_vvdd_pa = $&i_sleep_vvdd_pa"
echo "i_sleep_vdd_pa = $&i_sleep_vdd_pa"
echo "vvdd_sleep_mv = $&vvdd_sleep_mv"
echo "wake_glitch_mv = $&wake_glitch_mv"
.endc

.end
