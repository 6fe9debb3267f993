* murrep 6T bitcell
.subckt bitcell bl blb wl vdd vss

* Shared diffusions follow the kit's own contacted lengths (0.38 um between two
* gates, 0.34 um at an unshared end). A diffusion shared by two devices is
* split in half, so each side gets W x 0.19 um and W + 0.38 um of perimeter.
* The bitline, vss and vdd contacts are shared with the neighbouring cell and
* the q/qb contact is shared between access and pull-down.

* access
* Same straight active as the pull-down. At minimum length the halo keeps its
* leakage lowest, and a longer access would barely lose drive in this kit.
xax_l bl wl q vss sg13_lv_nmos w=0.31u l=0.13u ad=0.0589p pd=0.69u as=0.0589p ps=0.69u
xax_r blb wl qb vss sg13_lv_nmos w=0.31u l=0.13u ad=0.0589p pd=0.69u as=0.0589p ps=0.69u

* pull-down
* Width kept from the first cut. Read margin comes from the access source
* riding up on q, not from a width ratio.
xpd_l q qb vss vss sg13_lv_nmos w=0.31u l=0.13u ad=0.0589p pd=0.69u as=0.0589p ps=0.69u
xpd_r qb q vss vss sg13_lv_nmos w=0.31u l=0.13u ad=0.0589p pd=0.69u as=0.0589p ps=0.69u

* pull-up
* Minimum width, lengthened to 0.15 um to lose the write fight against the
* access device at sf_cold.
xpu_l q qb vdd vdd sg13_lv_pmos w=0.15u l=0.15u ad=0.051p pd=0.98u as=0.0285p ps=0.53u
xpu_r qb q vdd vdd sg13_lv_pmos w=0.15u l=0.15u ad=0.051p pd=0.98u as=0.0285p ps=0.53u

.ends bitcell
