rc_noise: noise summary sample for measure::noise_summary
* ============================================================================
* rc_noise.cir
* Three resistors on one capacitor, integrated output noise
* ============================================================================
* Made with: cd tests/cases && ngspice -b rc_noise.cir
* Writes rc_noise.txt, the noise2 plot as "print all" gives it.

* 1k, 1k and 2k in parallel are 400 Ohm on 1 nF, a pole at 397.9 kHz
vin in  0   dc 0 ac 1
r1  in  out 1k
r2  out 0   1k
r3  out 0   2k
c1  out 0   1n

.control
set num_threads=1
noise v(out) vin dec 10 1k 10meg 1
setplot noise2
print all > rc_noise.txt
.endc
.end
