* write pulse of column 15: word 15 written with 0, then with 1
.include ../cells/bitcell.sp
.include ../cells/precharge.sp
.include ../cells/sense_amp.sp
.include ../cells/column.sp
.include ../cells/replica.sp
.include ../cells/row_decoder.sp
.include ../cells/control.sp
.include ../cells/header.sp
.include ../cells/write_driver.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply through its source impedance
vsupply vdd_src 0 {vdd}
xsupply_r vdd_src vdd Rparasitic r=2
vio vdd_io 0 {vdd}

* inputs: two writes of word 15, 0 then 1
vclk_src clk_src 0 pwl(0 0 0.4n 0 0.45n {vdd} 2.5n {vdd} 2.55n 0 4.6n 0 4.65n {vdd})
vd_src d_src 0 pwl(0 0 2.5n 0 2.55n {vdd})
xdrv_clk clk clk_src vdd_io 0 sg13g2_buf_1
xdrv_d d15 d_src vdd_io 0 sg13g2_buf_1

* access state from a kit flip-flop, set by the clock edge and cleared by finished
* The sleep control holds a quarter of the path's devices and has no part in the
* write pulse, so it is left out. Its replica bitline sensor stays as a gate load.
xact_ff act_q act_qn clk vdd_io finished_n vdd_io 0 sg13g2_dfrbp_1
xact_buf act act_q vdd_io 0 sg13g2_buf_2
xfinished_inv finished_n finished vdd_io 0 sg13g2_inv_1
xrbl_sense_p vdd rbl vdd vdd sg13_lv_pmos w=1.20u l=0.13u
xrbl_sense_n 0 rbl 0 0 sg13_lv_nmos w=0.15u l=0.50u

* the blocks on the path, as in murrep_critical, with WE, A and READY high and the header on
xheader 0 0 0 vvdd vdd 0 header
xcontrol act vdd_io vdd_io vdd_io vdd_io vdd_io done rwl vdd_io al0 al1 al2 al3 hold hold_n wl_en pre_n wr_en sae sae_n finished vvdd vdd 0 control
xdecoder al0 al1 al2 al3 wl_en 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vvdd vdd 0 row_decoder
xreplica rwl pre_n rbl done vvdd vdd 0 replica
xcolumn bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sae out outb vvdd vdd 0 column
xwrite d15 hold hold_n wr_en bl blb vvdd vdd 0 write_driver

* replica bitline wire, as the drawn column's bitline
xrbl_wire rbl 0 cparasitic c={9.7e-15/cap_cpara}

* word lines, the other 15 columns' access gates as one device each
xwl_load0 0 wl0 0 0 sg13_lv_nmos w=9.30u l=0.13u
xwl_load1 0 wl1 0 0 sg13_lv_nmos w=9.30u l=0.13u
xwl_load2 0 wl2 0 0 sg13_lv_nmos w=9.30u l=0.13u
xwl_load3 0 wl3 0 0 sg13_lv_nmos w=9.30u l=0.13u
xwl_load4 0 wl4 0 0 sg13_lv_nmos w=9.30u l=0.13u
xwl_load5 0 wl5 0 0 sg13_lv_nmos w=9.30u l=0.13u
xwl_load6 0 wl6 0 0 sg13_lv_nmos w=9.30u l=0.13u
xwl_load7 0 wl7 0 0 sg13_lv_nmos w=9.30u l=0.13u
xwl_load8 0 wl8 0 0 sg13_lv_nmos w=9.30u l=0.13u
xwl_load9 0 wl9 0 0 sg13_lv_nmos w=9.30u l=0.13u
xwl_load10 0 wl10 0 0 sg13_lv_nmos w=9.30u l=0.13u
xwl_load11 0 wl11 0 0 sg13_lv_nmos w=9.30u l=0.13u
xwl_load12 0 wl12 0 0 sg13_lv_nmos w=9.30u l=0.13u
xwl_load13 0 wl13 0 0 sg13_lv_nmos w=9.30u l=0.13u
xwl_load14 0 wl14 0 0 sg13_lv_nmos w=9.30u l=0.13u
xwl_load15 0 wl15 0 0 sg13_lv_nmos w=9.30u l=0.13u
xwl_wire15 wl15 0 cparasitic c={21.0e-15/cap_cpara}
xrwl_load 0 rwl 0 0 sg13_lv_nmos w=4.96u l=0.13u
xrwl_wire rwl 0 cparasitic c={22.4e-15/cap_cpara}

* the other 15 columns on the control outputs, as summed gates
xpre_load vvdd pre_n vvdd vdd sg13_lv_pmos w=19.5u l=0.13u
xwr_load 0 wr_en 0 0 sg13_lv_nmos w=36.0u l=0.13u
xsae_load_n 0 sae 0 0 sg13_lv_nmos w=22.5u l=0.13u
xsae_load_p vvdd sae vvdd vdd sg13_lv_pmos w=9.0u l=0.13u
xhold_load_n 0 hold 0 0 sg13_lv_nmos w=2.25u l=0.13u
xhold_load_hp vvdd hold vvdd vdd sg13_lv_pmos w=4.5u l=0.13u
xhold_load_nn 0 hold_n 0 0 sg13_lv_nmos w=3.0u l=0.13u
xhold_load_np vvdd hold_n vvdd vdd sg13_lv_pmos w=2.25u l=0.13u
xsaen_load_n 0 sae_n 0 0 sg13_lv_nmos w=9.0u l=0.13u
xsaen_load_p vvdd sae_n vvdd vdd sg13_lv_pmos w=27.0u l=0.13u

* awake and idle, every latch and storage node defined
.ic v(xact_ff.net5)=0 v(xact_ff.net2)={vdd}
.ic v(vvdd)={vdd} v(rbl)={vdd} v(bl)={vdd} v(blb)={vdd} v(sae_n)={vdd}
* the cell under test at 1, the other cells of the column alternating
.ic v(xcolumn.xcell15.q)={vdd} v(xcolumn.xcell15.qb)=0
.ic v(xcolumn.xcell0.q)={0*vdd} v(xcolumn.xcell0.qb)={1*vdd} v(xcolumn.xcell1.q)={1*vdd} v(xcolumn.xcell1.qb)={0*vdd} v(xcolumn.xcell2.q)={0*vdd} v(xcolumn.xcell2.qb)={1*vdd} v(xcolumn.xcell3.q)={1*vdd} v(xcolumn.xcell3.qb)={0*vdd} v(xcolumn.xcell4.q)={0*vdd} v(xcolumn.xcell4.qb)={1*vdd} v(xcolumn.xcell5.q)={1*vdd} v(xcolumn.xcell5.qb)={0*vdd} v(xcolumn.xcell6.q)={0*vdd} v(xcolumn.xcell6.qb)={1*vdd} v(xcolumn.xcell7.q)={1*vdd} v(xcolumn.xcell7.qb)={0*vdd} v(xcolumn.xcell8.q)={0*vdd} v(xcolumn.xcell8.qb)={1*vdd} v(xcolumn.xcell9.q)={1*vdd} v(xcolumn.xcell9.qb)={0*vdd} v(xcolumn.xcell10.q)={0*vdd} v(xcolumn.xcell10.qb)={1*vdd} v(xcolumn.xcell11.q)={1*vdd} v(xcolumn.xcell11.qb)={0*vdd} v(xcolumn.xcell12.q)={0*vdd} v(xcolumn.xcell12.qb)={1*vdd} v(xcolumn.xcell13.q)={1*vdd} v(xcolumn.xcell13.qb)={0*vdd} v(xcolumn.xcell14.q)={0*vdd} v(xcolumn.xcell14.qb)={1*vdd}

.save v(vdd) v(wl15) v(wr_en) v(xcolumn.xcell15.q) v(xcolumn.xcell15.qb)
* Tolerances and step limit as in the read bench. The operating point always needed
* gmin stepping, so noopiter skips the direct attempt, about a second of CPU.
.option noopiter reltol=1e-3 vntol=1e-5 abstol=1e-11 rshunt=1e12
.tran 0.5n 8.2n 0 0.1n

.control
run
rusage time
meas tran supply_level find v(vdd) at=0.3n
let half = supply_level / 2
let low = 0.1 * supply_level

* the cell has flipped once both storage nodes are past half supply
meas tran t_q0 when v(xcolumn.xcell15.q)=$&half fall=1
meas tran t_qb0 when v(xcolumn.xcell15.qb)=$&half rise=1
meas tran t_q1 when v(xcolumn.xcell15.q)=$&half rise=1
meas tran t_qb1 when v(xcolumn.xcell15.qb)=$&half fall=1
let flip0 = (t_q0 + t_qb0 + mag(t_q0 - t_qb0)) / 2
let flip1 = (t_q1 + t_qb1 + mag(t_q1 - t_qb1)) / 2

* word line after the flip, and the write driver after the word line, the worse write
meas tran t_wl_on0 when v(wl15)=$&half rise=1
meas tran t_wl_on1 when v(wl15)=$&half rise=2
meas tran t_wl_off0 when v(wl15)=$&half fall=1
meas tran t_wl_off1 when v(wl15)=$&half fall=2
meas tran t_wl_low0 when v(wl15)=$&low fall=1
meas tran t_wl_low1 when v(wl15)=$&low fall=2
meas tran t_release0 when v(wr_en)=$&half fall=1
meas tran t_release1 when v(wr_en)=$&half fall=2
let margin0 = t_wl_off0 - flip0
let margin1 = t_wl_off1 - flip1
let write_flip_margin_ps = 1e12 * (margin0 + margin1 - mag(margin0 - margin1)) / 2
let hold0 = t_release0 - t_wl_low0
let hold1 = t_release1 - t_wl_low1
let write_release_ps = 1e12 * (hold0 + hold1 - mag(hold0 - hold1)) / 2

* flip and pulse from the word line's rise, for the record
let rise_to_flip0 = flip0 - t_wl_on0
let rise_to_flip1 = flip1 - t_wl_on1
let flip_ps = 1e12 * (rise_to_flip0 + rise_to_flip1 + mag(rise_to_flip0 - rise_to_flip1)) / 2
let pulse0 = t_wl_off0 - t_wl_on0
let pulse1 = t_wl_off1 - t_wl_on1
let write_pulse_ps = 1e12 * (pulse0 + pulse1 - mag(pulse0 - pulse1)) / 2

* the written data, before the second edge and at the end
meas tran q_written0 find v(xcolumn.xcell15.q) at=4.6n
meas tran q_written1 find v(xcolumn.xcell15.q) at=8.15n
let bit_errors = (q_written0 gt half) + (q_written1 lt half)

print write_flip_margin_ps write_release_ps flip_ps write_pulse_ps bit_errors
.endc
.end
