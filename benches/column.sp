* murrep column testbench: reads of rows 0 and 15 on the extracted column
.include ../cells/bitcell.sp
.include ../cells/precharge.sp
.include ../cells/sense_amp.sp
.include ../cells/column.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* row 0 holds state, row 15 its inverse, the other rows alternate
.param state=0
.param near={state * vdd}
.param far={(1 - state) * vdd}

* supplies through their source impedance
vsupply vdd_src 0 {vdd}
xsupply_r vdd_src vdd Rparasitic r=2
vgated vvdd_src 0 {vdd}
xgated_r vvdd_src vvdd Rparasitic r=2

* controls through kit buffers on the gated rail: precharge released for each read,
* word line 0 and then word line 15, each ended by sense enable 0.2 ns after it rises
vpre_src pre_src 0 pwl(0 0 0.5n 0 0.55n {vdd} 1.5n {vdd} 1.55n 0 2.5n 0 2.55n {vdd} 3.5n {vdd} 3.55n 0)
vwl0_src wl0_src 0 pwl(0 0 0.6n 0 0.65n {vdd} 0.8n {vdd} 0.85n 0)
vwl15_src wl15_src 0 pwl(0 0 2.6n 0 2.65n {vdd} 2.8n {vdd} 2.85n 0)
vsae_src sae_src 0 pwl(0 0 0.8n 0 0.85n {vdd} 1.45n {vdd} 1.5n 0 2.8n 0 2.85n {vdd} 3.45n {vdd} 3.5n 0)
vlow_src low_src 0 0
xdrv_pre pre_n pre_src vvdd 0 sg13g2_buf_2
xdrv_sae sae sae_src vvdd 0 sg13g2_buf_2
xdrv_wl0 wl0 wl0_src vvdd 0 sg13g2_buf_2
xdrv_wl15 wl15 wl15_src vvdd 0 sg13g2_buf_2
xdrv_idle wl_idle low_src vvdd 0 sg13g2_buf_2

* device under test
xcol bl blb wl0 wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl15
+ pre_n sae out outb vvdd vdd 0 column

* output latch inputs
xload_out load_out out vdd 0 sg13g2_inv_1
xload_outb load_outb outb vdd 0 sg13g2_inv_1

* stored data, precharged bitlines and a settled sense amplifier
.ic v(xcol.xcell0.q)={near} v(xcol.xcell0.qb)={far} v(xcol.xcell15.q)={far} v(xcol.xcell15.qb)={near}
.ic v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qb)=0 v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)={vdd}
.ic v(xcol.xcell3.q)={vdd} v(xcol.xcell3.qb)=0 v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)={vdd}
.ic v(xcol.xcell5.q)={vdd} v(xcol.xcell5.qb)=0 v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)={vdd}
.ic v(xcol.xcell7.q)={vdd} v(xcol.xcell7.qb)=0 v(xcol.xcell8.q)=0 v(xcol.xcell8.qb)={vdd}
.ic v(xcol.xcell9.q)={vdd} v(xcol.xcell9.qb)=0 v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)={vdd}
.ic v(xcol.xcell11.q)={vdd} v(xcol.xcell11.qb)=0 v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)={vdd}
.ic v(xcol.xcell13.q)={vdd} v(xcol.xcell13.qb)=0 v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)={vdd}
.ic v(bl)={vdd} v(blb)={vdd} v(xcol.xsense.latch)={vdd} v(xcol.xsense.latchb)={vdd}

.control
let errors = 0
let split_min = 10000
save v(bl) v(blb) v(sae) v(out) v(outb) v(vdd) v(xcol.xcell0.q) v(xcol.xcell15.q)

* each state read from row 0 at 0.6 ns and row 15 at 2.6 ns
foreach s 0 1
  alterparam state = $s
  reset
  tran 5p 3.6n
  let supply = v(vdd)[0]
  let half = supply / 2
  let read = 0
  foreach sample 1.44n 3.44n
    let expected = $s
    if read = 1
      let expected = 1 - $s
    end
    let crossing = read + 1
    meas tran tsense when v(sae)=$&half rise=$&crossing
    meas tran bl_at find v(bl) at=$&tsense
    meas tran blb_at find v(blb) at=$&tsense
    meas tran out_at find v(out) at=$sample
    meas tran outb_at find v(outb) at=$sample
    let split = abs(bl_at - blb_at) * 1000
    if split < split_min
      let split_min = split
    end
    if expected = 1
      if out_at < 0.9 * supply or outb_at > 0.1 * supply
        let errors = errors + 1
      end
    else
      if out_at > 0.1 * supply or outb_at < 0.9 * supply
        let errors = errors + 1
      end
    end
    let read = read + 1
  end

  * the read must leave both cells as they were
  meas tran near_end find v(xcol.xcell0.q) at=3.55n
  meas tran far_end find v(xcol.xcell15.q) at=3.55n
  if abs(near_end - $s * supply) > half or abs(far_end - (1 - $s) * supply) > half
    let errors = errors + 1
  end
  destroy all
end

echo bit_errors = $&errors
echo split_mv = $&split_min
.endc
.end
