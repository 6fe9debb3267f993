* murrep sense amplifier, cross-coupled latch with PMOS bitline isolation
.subckt sense_amp bl blb sae pre_n out outb vvdd vdd vss

* bitline isolation
* The latch nodes start at vvdd with the bitlines and follow the split through
* 0.3 um PMOS until sae turns them off; a wider pass would add its junction to the
* latch nodes and slow the decision.
xpass_bl latch sae bl vdd sg13_lv_pmos w=0.3u l=0.13u ad=57f pd=0.68u as=0.102p ps=1.28u
xpass_blb latchb sae blb vdd sg13_lv_pmos w=0.3u l=0.13u ad=57f pd=0.68u as=0.102p ps=1.28u

* latch node precharge
* From sae falling until pre_n rises each latch node is pulled to vvdd, so the node left low
* by a read is charged from the rail as well as back through the isolation from its bitline.
* The sae device sits on the latch node, so the pre_n edge reaches only the middle node.
* 0.3 um is the width of the isolation active they share; the pair brings the losing node
* to 98% of vvdd 435 ps after sae falls on the sense bench at ss_cold, and 834 ps in the
* extracted column, where the node also charges the common node through its NMOS. The
* interlock keeps the next word line off for longer than that.
xrestore_sae latch sae restore vdd sg13_lv_pmos w=0.3u l=0.13u ad=57f pd=0.68u as=39.75f ps=0.565u
xrestore_pre restore pre_n vvdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=39.75f pd=0.565u as=0.102p ps=1.28u
xrestoreb_sae latchb sae restoreb vdd sg13_lv_pmos w=0.3u l=0.13u ad=57f pd=0.68u as=39.75f ps=0.565u
xrestoreb_pre restoreb pre_n vvdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=39.75f pd=0.565u as=0.102p ps=1.28u

* latch
* Junctions as drawn: the NMOS pair is two fingers each, and latch carries both outer
* drains of its pair (0.544 against 0.304 um2), an asymmetry of the drawn column.
xnlatch latch latchb common vss sg13_lv_nmos w=1.6u l=0.25u ad=0.544p pd=4.56u as=0.304p ps=2.36u
xnlatchb latchb latch common vss sg13_lv_nmos w=1.6u l=0.25u ad=0.304p pd=2.36u as=0.304p ps=2.36u
xplatch latch latchb vvdd vdd sg13_lv_pmos w=0.5u l=0.15u ad=0.17p pd=1.68u as=95f ps=0.88u
xplatchb latchb latch vvdd vdd sg13_lv_pmos w=0.5u l=0.15u ad=0.17p pd=1.68u as=95f ps=0.88u

* tail
xtail common sae vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p pd=3.68u as=0.51p ps=3.68u

* output buffers
* The winning latch node sags to about half the supply before the PMOS pair restores it.
* The first inverter is skewed low and the second one sees only a small bump, so out and outb stay high.
xbuffer_n buffer latch vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.204p ps=1.88u
xbuffer_p buffer latch vvdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p pd=2.28u as=0.272p ps=2.28u
xbufferb_n bufferb latchb vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.204p ps=1.88u
xbufferb_p bufferb latchb vvdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p pd=2.28u as=0.272p ps=2.28u
xout_n out buffer vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p pd=1.68u as=0.17p ps=1.68u
xout_p out buffer vvdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.102p ps=1.28u
xoutb_n outb bufferb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p pd=1.68u as=0.17p ps=1.68u
xoutb_p outb bufferb vvdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.102p ps=1.28u
.ends sense_amp
