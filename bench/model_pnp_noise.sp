* -----------------------------------------------------------------------------
* model_pnp_noise.sp  emitter noise of the PNP pair
* -----------------------------------------------------------------------------
* Each emitter is fed its core current from a noiseless source, so the
* noise at the emitter is the unit's Thevenin noise in series with it
iq1   0 ea dc {i1} ac 1
iq2   0 eb dc {i2} ac 1
xpair ea eb 0 pnp_array

.control
set num_threads=1
option temp=$&corner_temp
noise v(ea) iq1 dec 20 10 100k
setplot previous
wrdata pnp_noise_q1.txt onoise_spectrum
noise v(eb) iq2 dec 20 10 100k
setplot previous
wrdata pnp_noise_q2.txt onoise_spectrum
.endc
