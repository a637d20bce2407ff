LNA core's third-order intercept by two tones in its package

.include lna_bench.inc

* LNA core under test
Xcore rf_in emit rf_out vdd gnd vbias vcas lna_core_q1_nx4_4_q2_nx4_2_rl220_riso5000_cbe0p55_cout5_ccascode5_cbias5_csupply10_rsupply10_csnubber0p2_rsnubber100

* two tones from the 50 ohm source
* Each current into port 1 meets the port's own 50 ohm, so the two make an EMF of 50 ohm times
* their sum behind 50 ohm, with an available power of EMF^2 / 400 ohm a tone.
.param tone_power_dbm = -45
.param tone_current = {sqrt(400 * 10^((tone_power_dbm - 30) / 10)) / 50}
Itone1 0 port1 dc 0 sin(0 {tone_current} 1.575g)
Itone2 0 port1 dc 0 sin(0 {tone_current} 1.58g)

.control
* two powers 10 dB apart
* Each run settles for 3 us, five time constants of the DC block with Riso and the bias source
* that the tones' rectified base current charges, then keeps exactly two beat periods of 200 ns at
* a uniform 25 ps for the FFT of the post step, which reads the waves and these two powers.
let tone_power_low_dbm = -45
let tone_power_high_dbm = -35
print tone_power_low_dbm tone_power_high_dbm
tran 25p 3.4u 3u 25p
linearize v(port2)
wrdata iip3_low.txt v(port2)
alterparam tone_power_dbm = -35
reset
tran 25p 3.4u 3u 25p
linearize v(port2)
wrdata iip3_high.txt v(port2)
.endc

.end
