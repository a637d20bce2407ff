Noise sizing of the LNA core
============================

This study settles the sizes of the LNA core from analysis before it is drawn.
The core is an inductively degenerated npn13G2 cascode. Q1 takes the signal at
its base through the off-tile Lg, its emitter goes to ground through the
off-tile Ls, and the cascode Q2 hands the current to the rppd load RL. A
cap_cmim Cbe from base to emitter sets the real part of the input impedance
with Ls, and the bias reaches Q1's base through Riso, decoupled at its far end.
The core sits in its package in every RF bench, with the bond wires, the pads
and the paddle's down bonds of the architecture's off-tile table.

The chosen sizes
----------------

``size_lna()`` in ``quadbias.analysis.sizing`` returns the sizes below, and
``SIZED`` in the same module holds them written out, so that a build needs no
ngspice run. ``test_written_sizes_are_what_the_sizing_returns`` holds the two
equal. The design collector current is stated there once, and the build writes
it with Lg, Ls, the emitter strap and the corners' currents into
``benches/lna_design.inc`` for the benches.

.. list-table::
   :header-rows: 1

   * - Part
     - Size
     - Why
   * - Q1
     - 6 units of npn13G2 with Nx = 8
     - The array that meets the schematic targets at the least current.
   * - Collector current
     - 2.65 mA
     - The least current on the search's 0.05 mA grid at which any array
       meets the targets. Q1's share of the 4.5 mA target is 4.05 mA.
   * - Cbe
     - 0.29 pF
     - Centres the input match over the corners, the capacitor spread and
       the ends of the sensitivity table.
   * - Lg
     - 12.8 nH, off the tile
     - The same centring. It counts the 1 nH rf_in bond wire, so the chip
       inductor is 11.8 nH.
   * - Ls
     - 0.3 nH, off the tile
     - Three bond wires of 0.65 mm to the exposed paddle, the least that the
       architecture allows, since the matched stage's gain falls with Ls.
   * - RL
     - 280 ohm
     - The most that the servo's 0.75 V drop allows at 2.65 mA.
   * - Q2
     - 2 units of npn13G2 with Nx = 4
     - The plan's cascode, kept.
   * - Supply decoupling
     - 10 pF in series with 10 ohm, from vdd to gnd
     - Damps the decoupling against the supply bond wire (R16).
   * - Collector snubber
     - 0.2 pF in series with 100 ohm, from Q2's collector to gnd
     - Holds the stability factor above 1 up to 60 GHz, as the section on
       stability below explains.
   * - Riso and the other three capacitors
     - 5 kohm, 5 pF each
     - The plan's values, kept (R4).

How we size
-----------

We first coded the GPS LNA thesis's noise figure of the inductively
degenerated common-source stage (Design Optimization of a CMOS Low-Noise
Amplifier for GPS at 1.575 GHz, section 3.1, equations 3.17 to 3.28, and its
temperature form, equation 3.30 of section 3.2) in ``quadbias.analysis.noise``.
The plain text of the thesis keeps only a broken equation 3.24, so the other
equations are rebuilt from its prose and from the Shaeffer and Lee analysis
that it follows, and each carries its number in the code. The tests reproduce
the thesis's own figures at the operating point of its figure 3.11 (gm of
0.1 S, fT ten times the signal frequency, gamma 2/3, delta 4/3).

.. list-table::
   :header-rows: 1

   * - Thesis statement
     - Thesis
     - Our code
   * - A 10 ohm gate-inductor resistance at a 50 ohm source
     - 0.8 dB
     - 0.78 dB
   * - Room temperature, then twice the channel temperature
     - 1.76 dB, then 3 dB
     - 1.761 dB, then 3.01 dB
   * - Noise figure against gm, with gate noise
     - without bound at both ends
     - (F - 1) grows tenfold per decade at both ends

The 1.76 dB case gives no device values, so its test solves for the gate
resistance that gives 1.76 dB and checks the rise to 3 dB. "Twice the
temperature" reads in kelvin. The thesis's short-channel remark of its figure
3.10 is not tested, because its operating point is not given.

The bipolar counterpart in ``quadbias.analysis.bipolar`` puts base and
collector shot noise and the base and emitter resistances where the thesis has
induced gate noise and gate resistance. It solves the hybrid-pi stage as a
small circuit for the noise parameters, the input impedance and the
S-parameters. The circuit holds Q1 and Q2 with their small-signal values from
ngspice operating points of the kit's npn13G2 at each corner
(``quadbias.analysis.smallsignal``), Cbe, the emitter strap's allowance of
0.05 nH and 0.2 ohm until the drawn core's strap replaces it (R8), RL, the
supply decoupling, the snubber and the noise of the bias node through Riso
(R4). It also holds the package as the off-tile table gives it: the chip
inductor and the rf_in bond wire that make up Lg, Ls, the 0.05 nH coupling of
the rf_in wire to the Ls wires, both pads returned to the tile's gnd, the
0.1 nH paddle ground, the rf_out and supply bond wires, and each wire's series
resistance. A test holds these values equal to the parameters of
``benches/offtile.inc``. As the feedback thesis states in its section 3.4
(Performance Characterization of a Low-Noise Amplifier Transistor with Series
Inductive or Parallel Capacitive Feedback), a lossless series inductance
leaves Fmin unchanged and shifts the optimum source impedance by its
reactance, and
``test_lossless_series_inductance_keeps_fmin_and_shifts_zopt_by_its_reactance``
holds our model to it.

The sizing designs at the corners (R6, R7). Ic is 10 percent low at slow_hot
and 10 percent high at fast_cold, because the rppd sheet corners move the
reference that sets it, RL follows the rppd sheet and its temperature
coefficient, and cap_cmim is 10 percent high and low. It tries every array of
2 to 8 units (even counts) and Nx of 2 to 10 at every current from 1 mA
upwards in steps of 0.05 mA, and takes the first current at which an array
meets all three schematic targets.

.. list-table::
   :header-rows: 1

   * - Target
     - Where
     - What the sizing asks
   * - S21 of at least 17 dB
     - slow_hot, Ic 10 percent low
     - 17.1 dB
   * - S11 of at most -12 dB
     - every corner, with the capacitors at 0.9, 1 and 1.1 of typical
     - -12.75 dB
   * - S11 of at most -10 dB, the specification's row
     - every corner at each end of the sensitivity table below, except the
       rf_in coupling
     - -10.75 dB
   * - NF of at most 1.8 dB
     - slow_hot
     - 1.8 dB

Cbe and Lg are centred anew for every trial, so that the largest |S11| over
its own limit in all of those cases is least. The sizing keeps 0.75 dB of S11
and 0.1 dB of S21 beyond each limit, because its model reads S11 about 0.7 dB
lower and S21 up to 0.05 dB higher than the sp bench on the kit's parts at
slow_hot. Without those margins it chose 2.25 mA, where the bench read S21 of
16.98 dB at slow_hot and S11 of -9.74 dB there with 0.2 pF pads. RL is the
most that the servo's drop allows, because Q2's headroom limits the drop and a
larger RL gives more gain.

The targets do not hold at every current above the least one. The centred Cbe
moves NF by tenths of a dB from one current step to the next, so the sizing
steps through every current rather than searching a coarse grid.

Why the noise match no longer sits at 50 ohm
--------------------------------------------

The first sizing chose the array and current that put the noise-optimal source
resistance Ropt within 5 percent of 50 ohm at tt. With Ls at 0.5 nH that gave
2 units of Nx = 8 at 3.1 mA and only 14.9 dB of S21 at slow_hot in the bench,
with NF more than 0.9 dB under its target at every corner. A matched
degenerated stage has a transconductance of about 1 / (2 w Ls), and RL faces
the 50 ohm port, so the gain is set by Ls. Lowering Ls to 0.3 nH left no array
with Ropt at 50 ohm within the current budget. We therefore drop that rule and
size for the three targets directly. Ropt now lies at 121 ohm at tt and
103 ohm at slow_hot, and the mismatch costs NF that the targets can spare. NF at
slow_hot is 1.51 dB by the sizing, against 1.8 dB.

Stability in the package
------------------------

The package decides stability (R14 to R16). Every RF bench therefore holds the
bond wires and the pads, and the core returns every decoupling capacitor to its
gnd pin, which reaches the paddle through 0.1 nH of down bonds. The supply
decoupling is damped by its series resistor. Our own rows hold the stability
factor mu from 0.1 to 60 GHz (``core_stability_wide``) beside the
specification's 0.1 to 6 GHz, and a transient kick at rf_out whose ringing must
die away (``core_kick``).

The first point that the package-aware sizing chose (4 units of Nx = 8 at
1.95 mA, with no snubber) read mu of 0.78 at 12.9 GHz at fast_cold, in a probe
run of the sp bench on the work tree between commits 323573d and fc33652. Probe runs
that moved one return at a time to the paddle found the cause: the rf_in and
rf_out pads both return to the tile's gnd, and the voltage that the output
pad's current raises across the ground wire drives Q1's base through the input
pad, while Q1's emitter is tied to the paddle through Ls. Moving either pad's
return to the paddle lifted mu to 1.0. A series RC from Q2's collector to gnd
loads the collector only above the band. With 100 ohm and 0.1 pF mu stayed
above 1.002 at 0.1 nH of ground, at a cost of 0.13 dB of S21. At 0.3 nH of
ground it left mu at 0.87 inside the specification's band, so we took 0.2 pF,
which holds that band there. A resistor of 10 to 100 ohm in Q2's base did not
help, and a damping resistor of 30 or 100 ohm in the supply decoupling made it
worse. These probe runs are
not committed or repeated by any test, and the rows below hold the result.

Figures
-------

The sp bench (``benches/sp.sp``) and the kick bench (``benches/kick.sp``) run
the sized core's netlist, written by our SPICE writer with kit devices only,
in the package of ``benches/lna_bench.inc`` and ``benches/offtile.inc``, with
50 ohm ports and the noise figure referred to 290 K (R5). Until the bias
network exists, an ideal DC servo in the bench holds Q1's current through Riso
at the design current at tt, 10 percent under it at slow_hot and 10 percent
over it at fast_cold, the edges that ic_drift allows, and an ideal 1.6 V source
behind 1 kohm feeds the cascode base. The bench adds the emitter strap's
allowance from ``benches/lna_design.inc``. The figures below are from ``signoff
sim signoff/gps_lna.toml sp --schematic`` and ``signoff sim
signoff/gps_lna.toml kick --schematic`` on commit 02c9531. The core's own rows
hold the same figures through their ``/schematic`` items in every
``signoff run``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ic
     - NF
     - S21
     - S11
     - S22
     - mu, 0.1 to 6 GHz
     - mu, 0.1 to 60 GHz
     - Kick ratio
   * - tt
     - 2.65 mA
     - 0.99 dB
     - 20.10 dB
     - -22.67 dB
     - -3.07 dB
     - 1.159
     - 1.0029
     - 6.7e-6
   * - slow_hot
     - 2.385 mA
     - 1.47 dB
     - 17.23 dB
     - -12.71 dB
     - -2.89 dB
     - 1.176
     - 1.0024
     - 9.6e-6
   * - fast_cold
     - 2.915 mA
     - 0.73 dB
     - 22.18 dB
     - -14.93 dB
     - -3.30 dB
     - 1.136
     - 1.0032
     - 4.0e-6

The rows are NF of at most 2.5 dB, S21 of at least 15 dB, S11 of at most
-10 dB, mu of at least 1 over each band and a kick ratio of at most 0.5. S22
has no row and is printed for the datasheet. It is poor because RL faces the
port. Above about 30 GHz mu falls towards 1 from above, as the core and its
wires become nearly lossless, so the wide band's least lies at 60 GHz. The
sizing's own figures, from ``corner_figures(SIZED)`` and ``worst_s11_db(SIZED)``
run at commit 57f911a, are NF of 1.00, 1.51 and 0.71 dB, S21 of 20.17, 17.26 and
22.27 dB and S11 of -22.2, -13.4 and -13.7 dB at tt, slow_hot and fast_cold,
and the worst S11 over the nine temperature and capacitor cases is -13.4 dB.

Sensitivity
-----------

Each row below changes one value of the off-tile table and runs the sized
schematic at all three corners with ``signoff sim signoff/gps_lna.toml sp
--schematic --at NAME=VALUE`` and the same for the kick bench, on commit
02c9531. The table gives the worst figure of each kind and the corner where it
lies. The kick ratio stayed under 1.1e-5 in every run.

.. list-table::
   :header-rows: 1

   * - Change
     - Worst S21
     - Worst S11
     - Worst NF
     - Least mu, 6 GHz
     - Least mu, 60 GHz
   * - Ls 0.25 nH
     - 17.50 dB, slow_hot
     - -11.44 dB, slow_hot
     - 1.46 dB, slow_hot
     - 1.136, fast_cold
     - 1.0025, slow_hot
   * - Ls 0.35 nH
     - 16.97 dB, slow_hot
     - -13.66 dB, fast_cold
     - 1.47 dB, slow_hot
     - 1.136, fast_cold
     - 1.0023, slow_hot
   * - rf_in coupling +0.15 nH
     - 16.51 dB, slow_hot
     - -11.98 dB, fast_cold
     - 1.48 dB, slow_hot
     - 1.136, fast_cold
     - 1.0021, slow_hot
   * - rf_in coupling -0.15 nH
     - 18.87 dB, slow_hot
     - -6.55 dB, slow_hot
     - 1.44 dB, slow_hot
     - 1.136, fast_cold
     - 1.0030, slow_hot
   * - pads 0.1 pF
     - 17.44 dB, slow_hot
     - -11.63 dB, fast_cold
     - 1.47 dB, slow_hot
     - 1.136, fast_cold
     - 1.0037, slow_hot
   * - pads 0.2 pF
     - 16.96 dB, slow_hot
     - -10.27 dB, slow_hot
     - 1.47 dB, slow_hot
     - 1.136, fast_cold
     - 1.0018, slow_hot
   * - paddle ground 0.3 nH
     - 17.35 dB, slow_hot
     - -12.51 dB, slow_hot
     - 1.47 dB, slow_hot
     - 1.113, fast_cold
     - 0.931, fast_cold
   * - Lg's Q 20
     - 17.03 dB, slow_hot
     - -14.67 dB, fast_cold
     - 1.65 dB, slow_hot
     - 1.136, fast_cold
     - 1.0025, slow_hot
   * - Lg's Q 60
     - 17.43 dB, slow_hot
     - -11.76 dB, slow_hot
     - 1.28 dB, slow_hot
     - 1.136, fast_cold
     - 1.0022, slow_hot

Every specification row holds at every end of the table but one. With the rf_in
wire's coupling at -0.15 nH, S11 reads -7.6, -6.6 and -8.1 dB at tt, slow_hot
and fast_cold. The real part of Zin follows Ls, the strap and that coupling
together, which then fall from 0.4 to 0.2 nH, and the match already spends
most of its range on the corners' temperatures, so no centring holds -10 dB
over 0.2 to 0.5 nH at every corner. The ground pad between the rf_in and emit
pads, which holds the coupling at 0.05 nH, is the fix (R17). The case is
listed as a miss of
``test_s11_meets_the_specification_with_the_rf_in_coupling_at_either_end`` at
-0.15 nH. It has no row in ``signoff/pending``, because sign-off's lock admits
no new row there that is not a tool's. Our own wide-band row reads 0.931 with 0.3 nH of
paddle ground at fast_cold, while the specification's band holds, so the down
bonds must stay near 0.1 nH.

Hand against simulation
-----------------------

Each comparison below is a test, tight enough to catch a factor of two, a
swapped sign or a swapped port. The figures are from the test's own decks and
model, run at commit 57f911a.

.. list-table::
   :header-rows: 1

   * - Figure
     - Our code
     - ngspice
     - Test
   * - NF at tt and 1.575 GHz
     - 0.998 dB
     - 0.989 dB
     - ``test_sizing_figures_agree_with_plain_ngspice`` (within 0.1 dB)
   * - NF at slow_hot
     - 1.509 dB
     - 1.499 dB
     - the same test
   * - Re(Zin) at tt and slow_hot
     - 44.2 and 33.7 ohm
     - 43.8 and 33.3 ohm
     - the same test (within 2 ohm)
   * - S21 at tt and slow_hot
     - 20.17 and 17.26 dB
     - 20.12 and 17.20 dB
     - the same test (within 0.2 dB)
   * - 3 dB pad referred to 290 K at -40, 27 and 125 C
     - 2.553, 3.075 and 3.741 dB
     - 2.553, 3.075 and 3.741 dB
     - ``test_pad_reads_its_loss_at_its_own_temperature_and_more_against_290_kelvin``

The ngspice side of the first four is a plain sp deck of the sized stage in its
package with the kit's npn13G2 and ideal passive parts, run in the test itself
at tt and slow_hot, with the bias node's noise left out of both. The pad's
expected figures are the architecture's 2.55, 3.07 and 3.74 dB. The kick ratio
and both stability windows are compared with resonators and two-ports whose
figures follow from closed forms, such as the exp(-t / 2RC) decay of a parallel
resonator, in ``tests/test_kick_bench.py`` and ``tests/test_sp_bench.py``.

What is not in these figures
----------------------------

The bench's bias source is ideal and noiseless, so the bias node's noise (R4)
is in the sizing's NF but not in the bench's. The emitter strap is the sizing's
allowance, not the drawn core's, until the strap include exists (R8). The
cascode base is an ideal 1.6 V, where a VBE stack would fall with temperature,
and Q2's base-collector junction is forward biased by 0.14 V at slow_hot.
ngspice-45's VBIC noise routine places the thermal noise of the parasitic base
resistance rbp across the emitter resistance, and the sizing models it in the
same place so that it agrees with the benches. The core has no layout yet, so
no figure here has met a parasitic, and the capacitance between the rails of
the other blocks is not in the bench.
