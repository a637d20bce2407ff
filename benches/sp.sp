LNA core S-parameters, noise figure and stability

.include lna_design.inc
.include offtile.inc

* LNA core under test
Xcore rf_in emit rf_out vdd 0 vbias vcas lna_core_q1_nx8_2_q2_nx4_2_rl240_riso5000_cbe1p02_cout5_ccascode5_cbias5

* supply, with a sense source for the servo
Vsupply supply 0 {vdd}
Vsense supply vdd 0

* input port through the DC block and Lg, emitter through Ls
Vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
Xblock port1 blocked offtile_dc_block
Xlg blocked rf_in offtile_lg
Xls emit 0 offtile_ls

* output port
Vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

* collector-current servo
* These ideal parts stand in for the bias network, which is not built yet. The servo drives
* vbias until the supply current, which is RL's, equals the design collector current, as the
* real servo holds RL's drop. Its integrator of 1 A/A into 1 F crosses below 0.1 Hz, so it sets
* the operating point and does nothing at RF, where the ideal source holds vbias.
Bservo 0 servo I = design_collector_current - i(Vsense)
Cservo servo 0 1
Rservo servo 0 1meg
Ebias vbias 0 servo 0 1

* cascode base
* An ideal source stands in for the VBE stack of the bias tree. At 1.6 V no base-collector
* junction is forward biased by more than 0.24 V at the three corners of signoff sim sp
* --schematic. Q2 at slow_hot comes nearest, where a VBE stack would have fallen with temperature.
Vcascode vcas 0 1.6

.control
* spot figures at 1.575 GHz, with noise
sp lin 1 1.575g 1.575g 1
let s21_db = db(S_2_1)
let s11_db = db(S_1_1)
print s21_db s11_db

* noise figure referred to 290 K
* ngspice takes the source to be at the circuit temperature (R5), so its noise factor is
* referred to a 290 K source. Without .temp, $temp is unset and nf_db is not printed.
if $?temp
  let kelvin = $temp + 273.15
  let noise_factor = 10^(real(NF) / 10)
  let nf_db = 10 * log10(1 + (noise_factor - 1) * kelvin / 290)
  print nf_db
end

* Edwards-Sinsky factor over the band
sp dec 40 100meg 6g 0
let delta = S_1_1 * S_2_2 - S_1_2 * S_2_1
let mu = (1 - mag(S_1_1)^2) / (mag(S_2_2 - conj(S_1_1) * delta) + mag(S_1_2 * S_2_1))
let mu_min = vecmin(mu)
print mu_min
.endc

.end
