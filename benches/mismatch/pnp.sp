nectar bandgap pnp pair delta V_BE, one mismatch sample

* feed equal emitter currents, near the bandgap's pnp current
* Ideal sources are used because the pair is measured alone, and its Is mismatch does
* not depend on the current.
.param iemitter=0.25u
Ione 0 E1 {iemitter}
Ieight 0 E8 {iemitter}

* place the 1:8 pair as in the bandgap core, collectors and bases grounded
XQ1 0 0 E1 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2a 0 0 E8 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2b 0 0 E8 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2c 0 0 E8 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2d 0 0 E8 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2e 0 0 E8 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2f 0 0 E8 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2g 0 0 E8 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2h 0 0 E8 sky130_fd_pr__pnp_05v5_W0p68L0p68

.control
set num_threads=1
op

* take delta V_BE and the single V_BE
let dvbe_mv = 1000*(v(e1) - v(e8))
let vbe_mv = 1000*v(e1)
print dvbe_mv vbe_mv
.endc
.end
