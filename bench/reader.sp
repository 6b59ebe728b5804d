* ---------------------------------------------------------------------------
* reader.sp  coil, tuning and field controller of the reader
* ---------------------------------------------------------------------------
* Nodes tank_a and tank_b span the tank, and vdc is read by the controller.
* The including deck drives field (0 or 1, the carrier on) and follow (1
* while the induced voltage follows the controller that holds the cycle mean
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

* field controller
* Proportional and integral on the filtered vdc. The zero at 1.5 us is put
* on the store's pole, and the gains aim at a crossover near 1e6 rad/s
* (160 kHz), from an estimate of the loop rather than a measured loop gain.
.param kp = 0.2
.param ki = 1.4e5
rfilter vdc filtered 10k
cfilter filtered 0 20p
bfield  0 integral i = v(follow) * {ki} * 1n * ({target} - v(filtered))
cfield  integral 0 1n
rleak   integral 0 1t
bamp    amplitude 0 v = max(v(integral) + v(follow) * {kp} * ({target} - v(filtered)), 0)
.ic v(integral) = {induced}
