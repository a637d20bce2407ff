LNA core's ringing after a kick at its output, in its package

.include lna_bench.inc

* LNA core under test
Xcore rf_in emit rf_out vdd gnd vbias vcas lna_core_q1_nx4_4_q2_nx4_2_rl220_riso5000_cbe0p55_cout5_ccascode5_cbias5_csupply10_rsupply10_csnubber0p2_rsnubber100

* kick at the output pad
* 0.1 mA for 10 ps puts 1 fC into rf_out, the size of design review R14's kick.
Ikick 0 rf_out pulse(0 0.1m 0.5n 2p 2p 8p 1)

.control
* ringing of the output in the first and the last 2 ns of a 10 ns watch after the kick
* A ringing that dies away reads near 0, and one that lasts or grows reads 1 or more.
tran 0.5p 10.5n 0 1p
meas tran early_swing PP v(rf_out) from=0.5n to=2.5n
meas tran late_swing PP v(rf_out) from=8.5n to=10.5n

* ratio where the kick shows
* Without the kick the solver's own noise of tens of picovolts still reads as a ratio, and one
* under 0.5, while the kick moves rf_out by millivolts. A run whose early swing stays under 1 uV
* prints no ratio.
if early_swing > 1u
  let kick_ratio = late_swing / early_swing
  print kick_ratio
end
.endc

.end
