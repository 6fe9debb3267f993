* murrep 6T bitcell
.subckt bitcell bl blb wl vdd vss

* Junctions are the drawn diffusions. A contact between two gates takes 0.38 um
* and an unshared contacted end 0.34 um. A diffusion shared by two devices is
* split in half, so the bitline and vss sides get W x 0.19 um and W + 0.38 um of
* perimeter, shared with the mirrored neighbour. The q/qb diffusion between
* access and pull-down is 0.515 um long, because the two Via1 landings of the
* cross-coupling link need 0.22 um between them.

* access
* Same straight active as the pull-down. At minimum length the halo keeps its
* leakage lowest, and a longer access would barely lose drive in this kit.
xax_l bl wl q vss sg13_lv_nmos w=0.31u l=0.13u ad=0.0589p pd=0.69u as=0.0798p ps=0.825u
xax_r blb wl qb vss sg13_lv_nmos w=0.31u l=0.13u ad=0.0589p pd=0.69u as=0.0798p ps=0.825u

* pull-down
* Width kept from the first cut. Read margin comes from the access source
* riding up on q, not from a width ratio.
xpd_l q qb vss vss sg13_lv_nmos w=0.31u l=0.13u ad=0.0798p pd=0.825u as=0.0589p ps=0.69u
xpd_r qb q vss vss sg13_lv_nmos w=0.31u l=0.13u ad=0.0798p pd=0.825u as=0.0589p ps=0.69u

* pull-up
* 0.30 um is the narrowest straight active that carries a contact, and it
* keeps the one poly line of each inverter at 0.13 um. At that width the
* pull-up still loses the write fight against the access device at sf_cold.
* The q drain is an unshared contacted end, the vdd source is shared.
xpu_l q qb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ad=0.102p pd=1.28u as=0.057p ps=0.68u
xpu_r qb q vdd vdd sg13_lv_pmos w=0.30u l=0.13u ad=0.102p pd=1.28u as=0.057p ps=0.68u

.ends bitcell
