* murrep sense amplifier testbench
.include ../cells/sense_amp.sp

.param split=0.06
.param blevel={vdd + min(split, 0)}
.param blblevel={vdd - max(split, 0)}

* supplies
vdd vdd 0 {vdd}
vsupply vdd vvdd 0

* control inputs
vpre_in pre_in 0 pwl(0 0 0.1n 0 0.2n {vdd} 2.0n {vdd} 2.1n 0)
vsae_in sae_in 0 pwl(0 0 1.1n 0 1.2n {vdd} 2.5n {vdd} 2.6n 0)
xpre_inv1 pre_mid pre_in 0 0 sg13_lv_nmos w=0.3u l=0.13u
xpre_inv1p pre_mid pre_in vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpre_inv2 preb pre_mid 0 0 sg13_lv_nmos w=0.3u l=0.13u
xpre_inv2p preb pre_mid vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xsae_inv1 sae_mid sae_in 0 0 sg13_lv_nmos w=0.3u l=0.13u
xsae_inv1p sae_mid sae_in vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xsae_inv2 sae sae_mid 0 0 sg13_lv_nmos w=0.6u l=0.13u
xsae_inv2p sae sae_mid vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* bitlines
xbl_cap bl 0 cparasitic c=15f
xblb_cap blb 0 cparasitic c=15f
xbl_pre bl preb vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xblb_pre blb preb vdd vdd sg13_lv_pmos w=1.0u l=0.13u
vbl_src bl_src 0 pwl(0 {vdd} 0.2n {vdd} 0.5n {blevel} 2.0n {blevel} 2.1n {vdd})
vblb_src blb_src 0 pwl(0 {vdd} 0.2n {vdd} 0.5n {blblevel} 2.0n {blblevel} 2.1n {vdd})
xbl_res bl_src bl 0 rppd w=0.5u l=10u
xblb_res blb_src blb 0 rppd w=0.5u l=10u

* device under test
xdut bl blb sae preb out outb vvdd vdd 0 sense_amp

* output latch inputs
xload_out_n load_out out 0 0 sg13_lv_nmos w=0.30u l=0.13u
xload_out_p load_out out vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xload_outb_n load_outb outb 0 0 sg13_lv_nmos w=0.30u l=0.13u
xload_outb_p load_outb outb vdd vdd sg13_lv_pmos w=0.45u l=0.13u

.control
let errors = 0
let tres = 0
let istatic = 0
let edge = 0
let dip = 0
let sag = 100
let restore = 0

* both 60 mV splits, then sae falls under bitline precharge
foreach s 0.06 -0.06
  alterparam split = $s
  reset
  tran 2p 3.2n
  let supply = v(vdd)[0]
  let half = supply / 2
  meas tran tsae when v(sae)=$&half rise=1
  meas tran out_held find v(out) at=2.4n
  meas tran outb_held find v(outb) at=2.4n
  meas tran current find i(vsupply) at=2.4n
  let near = 0.98 * supply
  meas tran tsae_fall when v(sae)=$&half fall=1
  if $s > 0
    meas tran tfall when v(outb)=$&half fall=1
    meas tran high_min min v(out) from=1.1n to=2.4n
    meas tran trestore when v(xdut.latchb)=$&near rise=1 from=2.5n
    let high = out_held
    let low = outb_held
  else
    meas tran tfall when v(out)=$&half fall=1
    meas tran high_min min v(outb) from=1.1n to=2.4n
    meas tran trestore when v(xdut.latch)=$&near rise=1 from=2.5n
    let high = outb_held
    let low = out_held
  end
  if (trestore - tsae_fall) * 1e12 > restore
    let restore = (trestore - tsae_fall) * 1e12
  end
  let delay = (tfall - tsae) * 1e12
  if delay > tres
    let tres = delay
  end
  if high < 0.9 * supply
    let errors = errors + 1
  end
  if low > 0.1 * supply
    let errors = errors + 1
  end
  if high_min < half
    let errors = errors + 1
  end
  if high_min / supply * 100 < sag
    let sag = high_min / supply * 100
  end
  if abs(current) * 1e9 > istatic
    let istatic = abs(current) * 1e9
  end
  meas tran bl_low min v(bl) from=2.5n
  meas tran blb_low min v(blb) from=2.5n
  if (supply - bl_low) * 1000 > dip
    let dip = (supply - bl_low) * 1000
  end
  if (supply - blb_low) * 1000 > dip
    let dip = (supply - blb_low) * 1000
  end
  let low10 = 0.1 * supply
  let high90 = 0.9 * supply
  meas tran t10 when v(sae)=$&low10 rise=1
  meas tran t90 when v(sae)=$&high90 rise=1
  let edge = (t90 - t10) * 1e12
  destroy all
end

* offset search
* A search that never sees both decisions prints 1000 mV, so an offset outside the range fails.
let lo = -0.048
let hi = 0.048
let seen_high = 0
let seen_low = 0
let step = 0
while step < 10
  let mid = (lo + hi) / 2
  alterparam split = $&mid
  reset
  tran 5p 1.9n
  let last = length(v(out)) - 1
  if v(out)[last] > v(outb)[last]
    let hi = mid
    let seen_high = 1
  else
    let lo = mid
    let seen_low = 1
  end
  destroy all
  let step = step + 1
end
let offset = (lo + hi) / 2 * 1000
if seen_high = 0 or seen_low = 0
  let offset = 1000
end

echo sense.offset_mv = $&offset
echo sense.t_resolve_ps = $&tres
echo sense.bit_errors = $&errors
echo sense.i_static_na = $&istatic
echo sense.sae_edge_ps = $&edge
echo sense.bl_dip_mv = $&dip
echo sense.high_min_pct = $&sag
echo sense.t_restore_ps = $&restore
.endc
.end
