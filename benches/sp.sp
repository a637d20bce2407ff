LNA core S-parameters, noise figure and stability in its package

.include lna_bench.inc

* LNA core under test
Xcore rf_in emit rf_out vdd gnd vbias vcas lna_core_q1_nx4_4_q2_nx4_2_rl220_riso5000_cbe0p55_cout5_ccascode5_cbias5_csupply10_rsupply10_csnubber0p2_rsnubber100

.control
* spot figures at 1.575 GHz, with noise
sp lin 1 1.575g 1.575g 1
let s21_db = db(S_2_1)
let s11_db = db(S_1_1)
let s22_db = db(S_2_2)
print s21_db s11_db s22_db

* noise figure referred to 290 K
* ngspice takes the source to be at the circuit temperature (R5), so its noise factor is
* referred to a 290 K source. Without .temp, $temp is unset and nf_db is not printed.
if $?temp
  let kelvin = $temp + 273.15
  let noise_factor = 10^(real(NF) / 10)
  let nf_db = 10 * log10(1 + (noise_factor - 1) * kelvin / 290)
  print nf_db
end

* Edwards-Sinsky factor over the specification's band and up to 60 GHz
* The sweep is linear in 10 MHz steps, so that 6 and 60 GHz are points of it, and its first
* 591 points run from 0.1 to 6 GHz.
sp lin 5991 100meg 60g 0
let delta = S_1_1 * S_2_2 - S_1_2 * S_2_1
let mu = (1 - mag(S_1_1)^2) / (mag(S_2_2 - conj(S_1_1) * delta) + mag(S_1_2 * S_2_1))
let mu_min = vecmin(mu[0,590])
let mu_wide_min = vecmin(mu)
print mu_min mu_wide_min
.endc

.end
