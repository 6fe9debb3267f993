* murrep sense amplifier, cross-coupled latch with PMOS bitline isolation
.subckt sense_amp bl blb sae out outb vvdd vdd vss

* bitline isolation
* The latch nodes start at vvdd with the bitlines and follow the split through
* 0.3 um PMOS until sae turns them off; a wider pass would add its junction to the
* latch nodes and slow the decision.
xpass_bl latch sae bl vdd sg13_lv_pmos w=0.3u l=0.13u
xpass_blb latchb sae blb vdd sg13_lv_pmos w=0.3u l=0.13u

* latch
xnlatch latch latchb common vss sg13_lv_nmos w=1.6u l=0.25u
xnlatchb latchb latch common vss sg13_lv_nmos w=1.6u l=0.25u
xplatch latch latchb vvdd vdd sg13_lv_pmos w=0.5u l=0.15u
xplatchb latchb latch vvdd vdd sg13_lv_pmos w=0.5u l=0.15u

* tail
xtail common sae vss vss sg13_lv_nmos w=1.5u l=0.13u

* output buffers
* The winning latch node sags to about half the supply before the PMOS pair restores it.
* The first inverter is skewed low and the second one sees only a small bump, so out and outb stay high.
xbuffer_n buffer latch vss vss sg13_lv_nmos w=0.6u l=0.13u
xbuffer_p buffer latch vvdd vdd sg13_lv_pmos w=0.8u l=0.13u
xbufferb_n bufferb latchb vss vss sg13_lv_nmos w=0.6u l=0.13u
xbufferb_p bufferb latchb vvdd vdd sg13_lv_pmos w=0.8u l=0.13u
xout_n out buffer vss vss sg13_lv_nmos w=0.5u l=0.13u
xout_p out buffer vvdd vdd sg13_lv_pmos w=0.3u l=0.13u
xoutb_n outb bufferb vss vss sg13_lv_nmos w=0.5u l=0.13u
xoutb_p outb bufferb vvdd vdd sg13_lv_pmos w=0.3u l=0.13u
.ends sense_amp
