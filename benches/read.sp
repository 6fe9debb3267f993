* read path of column 15: decoder row 15 and replica row, replica timing, sense amplifier, output latch
.include ../cells/bitcell.sp
.include ../cells/precharge.sp
.include ../cells/sense_amp.sp
.include ../cells/column.sp
.include ../cells/replica.sp
.include ../cells/row_decoder.sp
.include ../cells/control.sp
.include ../cells/header.sp
.include ../cells/write_driver.sp
.include ../cells/output_latch.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply through the grid, with the decoupling that the always-on domain puts beside the macro
* 20 pF is what a few hundred um of standard-cell rows and decap fill give. It is a plain kit
* capacitor, because the MIM model's 55 mOhm stalled the step control. It did not cure the
* stalls on vdd, which came from steps across the access edge (doc/design_notes.md).
vsupply vdd_src 0 {vdd}
xsupply_r vdd_src vdd Rparasitic r=2
xsupply_c vdd 0 cparasitic c=20p
vio vdd_io 0 {vdd}

* inputs through kit buffers: word 15 written with 1, read, written with 0, read
vclk_src clk_src 0 pwl(0 0 2n 0 2.05n {vdd} 6n {vdd} 6.05n 0 10n 0 10.05n {vdd} 14n {vdd} 14.05n 0 18n 0 18.05n {vdd} 22n {vdd} 22.05n 0 26n 0 26.05n {vdd} 30n {vdd} 30.05n 0)
vwe_src we_src 0 pwl(0 0 0.5n 0 0.55n {vdd} 7n {vdd} 7.05n 0 15n 0 15.05n {vdd} 23n {vdd} 23.05n 0)
vd_src d_src 0 pwl(0 0 0.5n 0 0.55n {vdd} 15n {vdd} 15.05n 0)
vhigh_src high_src 0 {vdd}
vlow_src low_src 0 0
xdrv_clk clk clk_src vdd_io 0 sg13g2_buf_1
xdrv_we we we_src vdd_io 0 sg13g2_buf_1
xdrv_d d15 d_src vdd_io 0 sg13g2_buf_1
xdrv_a a15 high_src vdd_io 0 sg13g2_buf_1

* access state from a kit flip-flop, set by the clock edge and cleared by finished
* The sleep control holds a fifth of the path's devices and has no part in the split,
* which runs from act to sae, so it is left out with READY high. Its replica bitline
* sensor stays as a gate load.
xact_ff act_q act_qn clk vdd_io finished_n vdd_io 0 sg13g2_dfrbp_1
xact_buf act act_q vdd_io 0 sg13g2_buf_2
xfinished_inv finished_n finished vdd_io 0 sg13g2_inv_1
xrbl_sense_p vdd rbl vdd vdd sg13_lv_pmos w=1.20u l=0.13u
xrbl_sense_n 0 rbl 0 0 sg13_lv_nmos w=0.15u l=0.50u

* the blocks on the path, as in murrep_critical, with READY high and the header on
xheader 0 0 0 vvdd vdd 0 header
xcontrol act we a15 a15 a15 a15 done rwl vdd_io al0 al1 al2 al3 hold hold_n wl_en wl_reset_n pre_n wr_en sae sae_n finished idle vvdd vdd 0 control
xdecoder al0 al1 al2 al3 wl_en wl_reset_n 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vvdd vdd 0 row_decoder
xreplica rwl pre_n rbl done vvdd vdd 0 replica
xcolumn bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sae out outb vvdd vdd 0 column
xwrite d15 hold hold_n wr_en bl blb vvdd vdd 0 write_driver
xout out outb sae_n 0 0 q vvdd vdd 0 output_latch
xcapture qff qffn clk q vdd_io vdd_io 0 sg13g2_dfrbp_1

* replica bitline wire, as the drawn column's bitline
* The drawn column brings its own bitlines and word line segments. The estimates of the lines that
* are not drawn are nominal, as the extraction is, so each is divided by the cap-corner factor.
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
* word line 15 across the other 15 columns, the replica row across all 16
xwl_wire15 wl15 0 cparasitic c={21.0e-15/cap_cpara}
xrwl_load 0 rwl 0 0 sg13_lv_nmos w=2.51u l=0.13u
xrwl_wire rwl 0 cparasitic c={22.4e-15/cap_cpara}

* the other 15 columns on the control outputs, as summed gates
* precharge gates 1.3 um and the latch restore 0.6 um each, write pull-downs 2.4 um each, data latch clocks,
* sense enable of the amplifier as drawn (tail 1.5 um, four PMOS gates of 0.3 um), two output latch gates on sae_n
xpre_load vvdd pre_n vvdd vdd sg13_lv_pmos w=28.5u l=0.13u
xwr_load 0 wr_en 0 0 sg13_lv_nmos w=36.0u l=0.13u
xsae_load_n 0 sae 0 0 sg13_lv_nmos w=22.5u l=0.13u
xsae_load_p vvdd sae vvdd vdd sg13_lv_pmos w=18.0u l=0.13u
xhold_load_n 0 hold 0 0 sg13_lv_nmos w=2.25u l=0.13u
xhold_load_hp vvdd hold vvdd vdd sg13_lv_pmos w=4.5u l=0.13u
xhold_load_nn 0 hold_n 0 0 sg13_lv_nmos w=3.0u l=0.13u
xhold_load_np vvdd hold_n vvdd vdd sg13_lv_pmos w=2.25u l=0.13u
xsaen_load_n 0 sae_n 0 0 sg13_lv_nmos w=9.0u l=0.13u
xsaen_load_p vvdd sae_n vvdd vdd sg13_lv_pmos w=27.0u l=0.13u

* awake and idle, every latch and storage node defined
* Each state element is set here, so no mismatch draw leaves the operating point to find a
* metastable solution on its own. The latches that are transparent while idle (input, data
* and the flip-flop's master) follow their inputs and need none.
.ic v(xact_ff.net5)=0 v(xact_ff.net2)={vdd}
.ic v(vdd)={vdd} v(vvdd)={vdd} v(rbl)={vdd} v(bl)={vdd} v(blb)={vdd} v(sae_n)={vdd}
.ic v(xout.data)=0 v(xout.data_n)={vdd} v(xcapture.net5)=0 v(xcapture.net2)={vdd}
* the cell under test at 0, the other cells of the column alternating
.ic v(xcolumn.xcell15.q)=0 v(xcolumn.xcell15.qb)={vdd}
.ic v(xcolumn.xcell0.q)={0*vdd} v(xcolumn.xcell0.qb)={1*vdd} v(xcolumn.xcell1.q)={1*vdd} v(xcolumn.xcell1.qb)={0*vdd} v(xcolumn.xcell2.q)={0*vdd} v(xcolumn.xcell2.qb)={1*vdd} v(xcolumn.xcell3.q)={1*vdd} v(xcolumn.xcell3.qb)={0*vdd} v(xcolumn.xcell4.q)={0*vdd} v(xcolumn.xcell4.qb)={1*vdd} v(xcolumn.xcell5.q)={1*vdd} v(xcolumn.xcell5.qb)={0*vdd} v(xcolumn.xcell6.q)={0*vdd} v(xcolumn.xcell6.qb)={1*vdd} v(xcolumn.xcell7.q)={1*vdd} v(xcolumn.xcell7.qb)={0*vdd} v(xcolumn.xcell8.q)={0*vdd} v(xcolumn.xcell8.qb)={1*vdd} v(xcolumn.xcell9.q)={1*vdd} v(xcolumn.xcell9.qb)={0*vdd} v(xcolumn.xcell10.q)={0*vdd} v(xcolumn.xcell10.qb)={1*vdd} v(xcolumn.xcell11.q)={1*vdd} v(xcolumn.xcell11.qb)={0*vdd} v(xcolumn.xcell12.q)={0*vdd} v(xcolumn.xcell12.qb)={1*vdd} v(xcolumn.xcell13.q)={1*vdd} v(xcolumn.xcell13.qb)={0*vdd} v(xcolumn.xcell14.q)={0*vdd} v(xcolumn.xcell14.qb)={1*vdd}

.save v(vdd) v(vdd_src) i(vsupply) v(bl) v(blb) v(sae) v(done) v(q) v(wl15) v(rwl) v(pre_n) v(wr_en)
.save v(xout.data) v(xout.data_n)
* Reltol 1e-3 halves the run time for about 3% in the split. At 1e-3 alone the step control
* stalled on vdd, as in the macro benches. abstol stays at 1e-11 rather than the macro benches'
* 1e-10, which moved a stall onto one of CI's samples.
.option reltol=1e-3 vntol=1e-5 abstol=1e-11 rshunt=1e12
* With the extracted column a few samples stalled on vdd at an access edge with 0.5 ns steps, so
* the largest step is 0.1 ns. KLU takes about 5% off each run.
.option klu
.tran 0.5n 34n 0 0.1n

.control
run
rusage time
meas tran supply_level find v(vdd) at=1n
let half = supply_level / 2

* split where the detector fires and where sae reaches the amplifier
* done fires on every access and sae on reads alone: the reads are the second and fourth accesses
meas tran t_det1 when v(done)=$&half rise=2
meas tran t_sae1 when v(sae)=$&half rise=1
meas tran t_det0 when v(done)=$&half rise=4
meas tran t_sae0 when v(sae)=$&half rise=2
meas tran bl_det1 find v(bl) at=$&t_det1
meas tran blb_det1 find v(blb) at=$&t_det1
meas tran bl_sae1 find v(bl) at=$&t_sae1
meas tran blb_sae1 find v(blb) at=$&t_sae1
meas tran bl_det0 find v(bl) at=$&t_det0
meas tran blb_det0 find v(blb) at=$&t_det0
meas tran bl_sae0 find v(bl) at=$&t_sae0
meas tran blb_sae0 find v(blb) at=$&t_sae0
meas tran q_read1 find v(q) at=17.5n
meas tran q_read0 find v(q) at=33.5n
let split_zero_mv = 1000 * (blb_sae0 - bl_sae0)
let split_one_mv = 1000 * (bl_sae1 - blb_sae1)
let split_detector_zero_mv = 1000 * (blb_det0 - bl_det0)
let split_detector_one_mv = 1000 * (bl_det1 - blb_det1)

* the worse of the two reads
let split_mv = split_zero_mv
if split_one_mv lt split_zero_mv
  let split_mv = split_one_mv
end
let split_detector_mv = split_detector_zero_mv
if split_detector_one_mv lt split_detector_zero_mv
  let split_detector_mv = split_detector_one_mv
end
let bit_errors = (q_read0 gt half) + (q_read1 lt half)
let bits_checked = 2

* word line after sae, sae width and the output latch's margin, on both reads
* The latch holds once sae falls, so its data must have settled before then.
let low = 0.1 * supply_level
let high = 0.9 * supply_level
meas tran t_wlf1 when v(wl15)=$&half fall=2
meas tran t_wlf0 when v(wl15)=$&half fall=4
meas tran t_saef1 when v(sae)=$&half fall=1
meas tran t_saef0 when v(sae)=$&half fall=2
meas tran t_data1 when v(xout.data)=$&high rise=1
meas tran t_datan1 when v(xout.data_n)=$&low fall=1
meas tran t_data0 when v(xout.data)=$&low fall=1
meas tran t_datan0 when v(xout.data_n)=$&high rise=1
let wl_after_sae_ps = 1e12 * ((t_wlf1 - t_sae1) + (t_wlf0 - t_sae0) + mag((t_wlf1 - t_sae1) - (t_wlf0 - t_sae0))) / 2
let sae_width_ps = 1e12 * ((t_saef1 - t_sae1) + (t_saef0 - t_sae0) - mag((t_saef1 - t_sae1) - (t_saef0 - t_sae0))) / 2
let settle1 = ((t_data1) + (t_datan1) + mag((t_data1) - (t_datan1))) / 2
let settle0 = ((t_data0) + (t_datan0) + mag((t_data0) - (t_datan0))) / 2
let latch_margin_ps = 1e12 * ((t_saef1 - settle1) + (t_saef0 - settle0) - mag((t_saef1 - settle1) - (t_saef0 - settle0))) / 2

* low bitline when the word line has fallen to half supply, the lower of the two reads
meas tran low_wlf1 find v(blb) at=$&t_wlf1
meas tran low_wlf0 find v(bl) at=$&t_wlf0
let bitline_at_wl_fall_mv = 1000 * ((low_wlf1) + (low_wlf0) - mag((low_wlf1) - (low_wlf0))) / 2

* precharge against open word lines, every access
* A precharge device conducts once pre_n is a tenth of the supply below it, and an
* access device once its word line is a tenth above ground. The clearance is the
* shorter of precharge off to word line on and word line off to precharge on.
let clearance = 1
let access = 1
while access le 4
  meas tran t_pre_off when v(pre_n)=$&high rise=$&access
  meas tran t_pre_on when v(pre_n)=$&high fall=$&access
  meas tran t_wl_on when v(wl15)=$&low rise=$&access
  meas tran t_wl_off when v(wl15)=$&low fall=$&access
  meas tran t_rwl_on when v(rwl)=$&low rise=$&access
  meas tran t_rwl_off when v(rwl)=$&low fall=$&access
  let edges = vector(5)
  let edges[0] = clearance
  let edges[1] = t_wl_on - t_pre_off
  let edges[2] = t_rwl_on - t_pre_off
  let edges[3] = t_pre_on - t_wl_off
  let edges[4] = t_pre_on - t_rwl_off
  let clearance = vecmin(edges)
  let access = access + 1
end
let precharge_clearance_ps = 1e12 * clearance

* write drivers hold their bitline until the word line is off
meas tran t_wlo1 when v(wl15)=$&low fall=1
meas tran t_wlo3 when v(wl15)=$&low fall=3
meas tran t_wr1 when v(wr_en)=$&half fall=1
meas tran t_wr3 when v(wr_en)=$&half fall=2
let write_hold_ps = 1e12 * ((t_wr1 - t_wlo1) + (t_wr3 - t_wlo3) - mag((t_wr1 - t_wlo1) - (t_wr3 - t_wlo3))) / 2

* word line pulses, counted in each access's 8 ns
let on = v(wl15) gt half
let points = length(on)
let rises = on[1,points-1] * (1 - on[0,points-2])
let rise_time = time[1,points-1]
let wl_pulses_min = 10
let wl_pulses_max = 0
let access = 0
while access lt 4
  let start = 2e-9 + 8e-9 * access
  let inside = (rise_time ge start) * (rise_time lt start + 8e-9)
  let pulses = mean(rises * inside) * length(rises)
  if pulses lt wl_pulses_min
    let wl_pulses_min = pulses
  end
  if pulses gt wl_pulses_max
    let wl_pulses_max = pulses
  end
  let access = access + 1
end

* supply energy of the path, each access's 8 ns
* One real column and the gate loads of the other fifteen; the macro's supply_current
* row covers all sixteen columns.
let power = -v(vdd_src) * i(vsupply)
meas tran e_write1 integ power from=2n to=10n
meas tran e_read1 integ power from=10n to=18n
meas tran e_write0 integ power from=18n to=26n
meas tran e_read0 integ power from=26n to=34n
let energy_read_pj = 1e12 * (e_read1 + e_read0) / 2
let energy_write_pj = 1e12 * (e_write1 + e_write0) / 2

print split_mv split_detector_mv split_zero_mv split_one_mv bit_errors bits_checked
print wl_after_sae_ps bitline_at_wl_fall_mv sae_width_ps latch_margin_ps precharge_clearance_ps write_hold_ps
print wl_pulses_min wl_pulses_max energy_read_pj energy_write_pj
.endc
.end
