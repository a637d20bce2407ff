LNA core's ringing after a kick at its output, in its package

.include lna_bench.inc

* LNA core under test
Xcore rf_in emit rf_out vdd gnd vbias vcas lna_core_q1_nx4_4_q2_nx4_2_rl220_riso5000_cbe0p55_cout5_ccascode5_cbias5_csupply10_rsupply10_csnubber0p2_rsnubber100

* kick at the output pad
* 0.1 mA for 10 ps puts 1 fC into rf_out, the size of design review R14's kick.
Ikick 0 rf_out pulse(0 0.1m 0.5n 2p 2p 8p 1)

.control
* ringing of the output in 2 ns windows 8 ns apart over a 26 ns watch after the kick
* The first window holds the kick's own swing. The first late window is compared with it and each
* later one with the window before it, so a ringing that loses less than half in 8 ns reads over
* 0.5 wherever it shows, and a growth reads over 1, however far it stays under the kick's swing.
tran 0.5p 26.5n 0 1p
meas tran early_swing PP v(rf_out) from=0.5n to=2.5n
meas tran swing_1 PP v(rf_out) from=8.5n to=10.5n
meas tran swing_2 PP v(rf_out) from=16.5n to=18.5n
meas tran swing_3 PP v(rf_out) from=24.5n to=26.5n

* ratio where the kick shows
* Without the kick the solver's own noise still reads as a ratio, while the kick moves rf_out by
* millivolts. A run whose early swing stays under 1 uV prints no ratio. A late window whose swing
* stays under the solver's floor of 50 nV counts as decayed, since a late window of the core with
* no kick reads up to 22 nV.
if early_swing > 1u
  let kick_ratio = swing_1 / early_swing
  if swing_2 > 50n
    let step = swing_2 / swing_1
    if step > kick_ratio
      let kick_ratio = step
    end
  end
  if swing_3 > 50n
    let step = swing_3 / swing_2
    if step > kick_ratio
      let kick_ratio = step
    end
  end
  print kick_ratio
end
.endc

.end
