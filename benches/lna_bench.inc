* The LNA core in its package with stand-ins for its bias, shared by the sp and kick benches

.include lna_design.inc
.include offtile.inc

* emitter strap
* Q1 and Cbe both sit on the core's emit pin, so the strap follows the pin here, as it follows
* them in the sizing's model. Its values are the sizing's allowance until the drawn core has a strap.
Lstrap emit strap {strap_inductance}
Rstrap strap emit_pad {strap_resistance}

* package
Xinput port1 rf_in emit_pad gnd offtile_input
Xoutput rf_out port2 gnd offtile_output
Xrails supply vdd gnd offtile_rails

* ports and supply, with a sense source for the servo
Vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
Vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
Vsupply board 0 {vdd}
Vsense board supply 0

* collector-current servo
* These ideal parts stand in for the bias network, which is not built yet. The servo drives
* vbias until the supply current, which is RL's, equals the collector current, as the real servo
* holds RL's drop. Its integrator of 1 A/A into 1 F crosses below 0.1 Hz, so it sets the operating
* point and does nothing at RF. The current runs low at slow_hot and high at fast_cold by rppd's
* sheet corner and the 5 percent drift target, as lna_design.inc gives it, and the corner is known
* here by its temperature.
Bservo 0 servo I = (temper > 100 ? {slow_hot_collector_current} : temper < 0 ? {fast_cold_collector_current}
+ : {design_collector_current}) - i(Vsense)
Cservo servo 0 1
Rservo servo 0 1meg
* Rbias is the servo amplifier's output resistance, the sizing's allowance for it.
Ebias drive gnd servo 0 1
Rbias drive vbias 1k

* cascode base
* An ideal source stands in for the VBE stack of the bias tree. At 1.6 V no base-collector
* junction is forward biased by more than 0.14 V at the three corners of signoff sim sp
* --schematic. Q2 at slow_hot comes nearest, where a VBE stack would have fallen with temperature.
* Rcascode is about the output resistance of two diode-connected HBTs at 50 uA.
Vcascode stack gnd 1.6
Rcascode stack vcas 1k
