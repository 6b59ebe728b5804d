* ---------------------------------------------------------------------------
* reader.sp  coil, tuning and field controller of the reader
* ---------------------------------------------------------------------------
* Nodes tank_a and tank_b span the tank, and vdc is read by the controller.
* The including deck drives field (0 or 1, the carrier on) and follow (1
* while the induced voltage follows the integrator that holds the cycle mean
* of vdc at target, 0 to hold it), and sets the params induced (the first
* guess, or the held value) and target.

.param carrier = 13.56e6
.param lcoil   = 8.2u
.param rcoil   = {2*3.14159265*carrier*lcoil/30}
.param ctune   = 16.5p

* coil and tuning
lcoil  tank_a coil_r {lcoil}
rcoil  coil_r coil_s {rcoil}
bind   coil_s tank_b v = v(field) * v(amplitude) * sin(2*3.14159265*{carrier}*time)
ctune  tank_a tank_b {ctune}
rfloat tank_b 0 1g

* field controller, about 3 us closed loop against the 1.5 us store
rfilter vdc filtered 10k
cfilter filtered 0 50p
bfield  0 amplitude i = v(follow) * 5e-5 * ({target} - v(filtered))
cfield  amplitude 0 1n
rleak   amplitude 0 1t
.ic v(amplitude) = {induced}
