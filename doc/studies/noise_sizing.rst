Noise sizing of the LNA core
The chosen sizes
----------------

``size_lna()`` in ``quadbias.analysis.sizing`` returns the sizes below, and
``SIZED`` in the same module holds them written out, so that a build needs no
ngspice run. ``test_written_sizes_are_what_the_sizing_returns`` holds the two
equal. The design collector current is stated there once, and the build writes
it with Lg, Ls, the emitter strap, the corners' currents and the bond wires'
values into ``benches/lna_design.inc`` for the benches.

.. list-table::
   :header-rows: 1

   * - Part
     - Size
     - Why
   * - Q1
     - 4 units of npn13G2 with Nx = 4
     - The array that meets the schematic targets and IIP3 at the least
       current, with the lowest NF at slow_hot among those that do.
   * - Collector current
     - 3.35 mA
     - The least current on the search's 0.05 mA grid at which any array and
       any length of the Ls wires meets the targets and both stability rows.
       The tile then draws 4.43 mA at fast_cold against the 5 mA row.
   * - Ls
     - 0.365 nH, off the tile
     - Three down bonds of 0.75 mm to the exposed paddle, the length that the
       sizing chose from 0.6 to 1.0 mm.
   * - Cbe
     - 0.55 pF
     - Centres the input match over the corners, the capacitor spread and
       the ends of the sensitivity table.
   * - Lg
     - 12.1 nH, off the tile
     - The same centring. It counts the 1 nH rf_in bond wire, so the chip
       inductor is 11.1 nH.
   * - RL
     - 220 ohm
     - The most that the servo's 0.75 V drop allows at 3.35 mA.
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

The package
-----------

``quadbias.analysis.bondwires`` computes every bond wire from its geometry.
Each wire is a straight round filament of 25 um gold. Its self inductance is
Grover's 2 l (ln(2 l / r) - 3/4), and two parallel wires couple by Grover's
exact formula for filaments of equal length. That form keeps the wire's
internal inductance, which the skin effect mostly removes at 1.575 GHz, so it
overstates each wire by about 6 percent. The skin depth of gold at 1.575 GHz is
1.98 um, and a wire's resistance is rho l / (pi d delta), held fixed over
frequency. That understates the loss at the dips above the band, so the
stability rows err towards instability (R27).

.. list-table::
   :header-rows: 1

   * - Wire
     - Geometry
     - Inductance
     - Resistance
   * - Ls
     - three down bonds of 0.75 mm at 100 um pitch
     - 0.606 nH each, 0.276 nH to the neighbour, 0.190 nH to the far wire,
       0.365 nH together
     - 0.118 ohm each, 0.040 ohm together (Q of 90)
   * - rf_in and rf_out
     - one wire each, 1.13 mm long for 1 nH
     - 1 nH
     - 0.176 ohm (Q of 56)
   * - vdd
     - one wire, as rf_in
     - 1 nH
     - 0.176 ohm (Q of 56)
   * - gnd
     - four down bonds of 0.54 mm on different edges, too far apart to
       couple
     - 0.1 nH together
     - 0.021 ohm together (Q of 47)

The coupling of the rf_in wire to the Ls wires subtracts from Ls. The rf_in pad
sits on the die edge next to the emit pads' edge, 0.15 mm from their common
corner, with the nearest emit pad 0.15 mm from the corner on its own edge. The
wires leave at right angles, so only the rising parts of the loops run side by
side, 0.2 mm high and 0.21 to 0.38 mm apart. The base current runs down the
rf_in wire's rising part into its pad while the emitter current runs up out of
the emit pads, so the mutual inductance subtracts from Ls in the input loop
(R19, R24). Weighted by each Ls wire's share of the current it comes to
0.014 nH, whatever the wires' length, and the plan's 0.02 nH covers it. The
benches and the sizing's model take 0.02 nH at that sign.

The pads, the DC block and Lg's chip inductor keep the architecture's values.
``tests/test_bondwires.py`` compares the module with a hand calculation at the
earlier 0.65 mm wires (0.506 nH for one wire, 0.223 nH to its neighbour,
0.300 nH for the three, a skin depth of 1.98 um and 0.102 ohm for one wire),
and ``tests/test_sp_bench.py`` holds the include's wires to the same hand
formulas at the chosen length.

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
(R4). It also holds the package: the chip inductor and the rf_in bond wire
that make up Lg, Ls of the down bonds with their loss, the coupling of the
rf_in wire to Ls at its physical sign, both pads returned to the tile's gnd,
the paddle ground, the rf_out and supply bond wires, and each wire's
skin-effect resistance. A test holds these values equal to the parameters of
``benches/offtile.inc`` and ``benches/lna_design.inc``. As the feedback thesis
states in its section 3.4 (Performance Characterization of a Low-Noise
Amplifier Transistor with Series Inductive or Parallel Capacitive Feedback), a
lossless series inductance leaves Fmin unchanged and shifts the optimum source
impedance by its reactance, and
``test_lossless_series_inductance_keeps_fmin_and_shifts_zopt_by_its_reactance``
holds our model to it.

The sizing designs at the corners (R6, R7). The collector current is a
reference current that an rppd resistor defines times a ratio of rppd
resistors, so it moves inversely with rppd's sheet, and the reference's drift
adds to that. With the 5 percent drift target Ic is 0.864 of its design value
at slow_hot and 1.167 at fast_cold (R26), and the sensitivity table runs 0.818
and 1.222, the specification's 10 percent. RL follows the rppd sheet and its
temperature coefficient, and cap_cmim is 10 percent high and low. The same
factor of 1.167 lifts every current of the tile at fast_cold, so the supply row
caps Q1's current at 5 mA / 1.167 less the 0.45 mA of the bias network, which
is 3.84 mA (R23).

The sizing tries every array of 2 to 8 units (even counts) and Nx of 2 to 10
with Ls wires of 0.6 to 1.0 mm in 0.05 mm steps, at every current from 1 mA
upwards in steps of 0.05 mA. It takes the first current at which a trial meets
every target below and both stability rows. Among the trials that meet them
at that current, the lowest NF at slow_hot wins.

.. list-table::
   :header-rows: 1

   * - Target
     - Where
     - What the sizing asks
   * - S21 of at least 17 dB
     - slow_hot, Ic at 0.864 of its design value
     - 17.1 dB
   * - S11 of at most -12 dB
     - every corner, with the capacitors at 0.9, 1 and 1.1 of typical
     - -12.75 dB
   * - S11 of at most -10 dB, the specification's row
     - every corner at each end below
     - -10.75 dB
   * - NF of at most 1.8 dB
     - slow_hot
     - 1.8 dB
   * - IIP3 of at least -12 dBm, the core's own row
     - every corner, by the Volterra model below
     - -11.5 dBm
   * - Both stability rows
     - the sp bench at every corner, with the paddle ground at 0.1 and 0.2 nH
     - mu of at least 1 to 6 and to 60 GHz

The ends at which S11 must meet the specification's row are the Ls wires
0.1 mm shorter and longer than the chosen ones, pads of 0.1 and 0.2 pF, a
paddle ground of 0.2 nH, the coupling at 0 and at 0.05 nH, and Lg with a Q of
20 and of 60. Cbe and Lg are centred anew for every trial, so that the largest
|S11| over its own limit in all of those cases is least. The sizing keeps
0.75 dB of S11 and 0.1 dB of S21 beyond each limit, because its model reads
S11 about 0.5 dB lower than the sp bench and S21 up to 0.07 dB higher than the
plain deck of the test below, both at slow_hot at commit e85c041. RL is the most that the servo's drop allows, because Q2's headroom
limits the drop and a larger RL gives more gain.

The sizing's own model has no stability factor, so the sizing runs the sp
bench itself (``quadbias.analysis.benches``) on each trial that meets the other
targets, from the lowest NF up, and takes the first that is stable at both
grounds. A trial whose S21 or NF at slow_hot misses its target by more than
0.5 dB even with the match centred on slow_hot alone is dropped before the
full centring, which keeps the search to about three and a half minutes. The
search without that shortcut, run once on the work tree just before commit
2f2e7f5, before IIP3 joined the targets, took four and a half minutes and chose
the same sizes as the search with it.

The targets do not hold at every current above the least one. The centred Cbe
moves NF by tenths of a dB from one step to the next, so the sizing steps
through every current rather than searching a coarse grid.

The sizing's own figures, from ``corner_figures(SIZED)`` run at commit
f6f5a33, are below. The ends of the sensitivity table read -11.19 and
-11.91 dB for the Ls wires of 0.65 and 0.85 mm, -10.79 and -10.76 dB for the
pads, -12.94 dB for the ground, -12.91 and -12.02 dB for the coupling, and
-13.15 and -12.17 dB for Lg's Q, the worst corner each time.
``python -m quadbias size`` prints every target's margin. The thinnest are
0.13 dB of S21 at slow_hot, 0.24 dB of NF there, 0.77 dB of S11 with pads of
0.2 pF and 0.76 dB of IIP3 at slow_hot, by the model.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ic
     - NF
     - S21
     - S11
     - Re(Zin)
     - Ropt
   * - tt
     - 3.35 mA
     - 1.00 dB
     - 19.94 dB
     - -21.31 dB
     - 44.2 ohm
     - 86 ohm
   * - slow_hot
     - 2.89 mA
     - 1.56 dB
     - 17.13 dB
     - -13.16 dB
     - 32.8 ohm
     - 72 ohm
   * - fast_cold
     - 3.91 mA
     - 0.69 dB
     - 22.05 dB
     - -13.34 dB
     - 61.8 ohm
     - 102 ohm

Why the noise match no longer sits at 50 ohm
--------------------------------------------

The first sizing chose the array and current that put the noise-optimal source
resistance Ropt within 5 percent of 50 ohm at tt. With Ls at 0.5 nH that gave
2 units of Nx = 8 at 3.1 mA and only 14.9 dB of S21 at slow_hot in the bench,
with NF more than 0.9 dB under its target at every corner. A matched
degenerated stage has a transconductance of about 1 / (2 w Ls), and RL faces
the 50 ohm port, so the gain is set by Ls. With Ls short enough for the gain
no array has Ropt at 50 ohm within the current budget. We therefore drop that
rule and size for the targets directly. Ropt lies at 86 ohm at tt and 72 ohm
at slow_hot, and the mismatch costs NF that the targets can spare.

Stability in the package
------------------------

The package decides stability (R14 to R16). Every RF bench therefore holds the
bond wires and the pads, and the core returns every decoupling capacitor to its
gnd pin, which reaches the paddle through 0.1 nH of down bonds, and the
sizing holds both stability rows with 0.2 nH there too (R25). The supply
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
worse. These probe runs are not committed or repeated by any test, and the
rows below hold the result.

With the bond wires' skin-effect loss in place of a Q of 20, the core of the
gain issue read 0.984 to 60 GHz at fast_cold with 0.2 nH of ground, in the
first run of ``stability()`` at commit 2f2e7f5. The re-centred cores hold
1.0025 or more there, since their longer Ls steadies them (R22).

Linearity
---------

The coupling at its physical sign lowers the effective Ls, and the core of the
gain issue reached only -15.3 to -16.7 dBm of IIP3 (R20). IIP3 follows the
linearising feedback of the effective Ls and grows with the current, so the
sizing holds the core's own row of -12 dBm at every corner with a model of
its own, ``iip3_dbm()`` in ``quadbias.analysis.bipolar``. That model takes
Q1's collector current as exponential in its inner base-emitter voltage and
carries the second- and third-order currents through the whole linear stage
by Volterra series, at the spacing, at twice the tone and at the product, so
that Ls, the bias node and the DC block load them as they do the signal.

``benches/iip3.sp`` measures IIP3. Two tones at 1.575 and 1.580 GHz, each of
-45 dBm and then of -35 dBm from the 50 ohm port, run for 3 us, five time
constants of the DC block with Riso and the bias source, which the tones'
rectified base current charges. The bench then keeps exactly two beat periods
of 200 ns at 25 ps, so that every tone and product falls on a bin of an FFT
with no window. Its post step prints the slopes of the weaker tone and of the
stronger third-order product, the margin of an empty bin under the weaker
product at the lower power, and IIP3 at the lower power. It prints no IIP3
when a slope strays from 1 or 3 by more than 0.15 or the empty bin lies less
than 20 dB under the products. ``tests/test_twotone.py`` runs two tones
through a memoryless cubic of a hand-computed IIP3 of -11.761 dBm, and the
post step's code reads -11.767 dBm.

.. list-table::
   :header-rows: 1

   * - Core, run
     - tt
     - slow_hot
     - fast_cold
   * - 3.15 mA, the model
     - -13.41 dBm
     - -12.72 dBm
     - -12.97 dBm
   * - 3.15 mA, the iip3 bench
     - -13.65 dBm
     - -13.10 dBm
     - -13.09 dBm
   * - 3.35 mA, the model
     - -10.87 dBm
     - -11.24 dBm
     - -9.37 dBm
   * - 3.35 mA, the iip3 bench
     - -9.27 dBm
     - -9.93 dBm
     - -7.27 dBm
   * - 3.35 mA, the bench with 20 MHz between the tones
     - -9.00 dBm
     - -9.73 dBm
     - -6.94 dBm

The 3.15 mA core is the one that the sizing chose before IIP3 joined its
targets, and its bench figures come from ``signoff sim signoff/gps_lna.toml
iip3 --schematic`` on the work tree just after commit e29af57, with the iip3
bench as commit 950c283 holds it. The 3.35 mA figures come from commit
950c283, and every model figure from ``iip3_dbm()`` at that commit. The
20 MHz run is a copy of the deck with the upper tone at
1.595 GHz and four beat periods, run once outside CI through
``quadbias.analysis.benches`` at that commit, and it agrees with the bench
within 0.33 dB.

The model meets the bench within 0.4 dB on the 3.15 mA core and within 1.6 dB
at tt and 1.3 dB at slow_hot on the chosen core, but reads 2.10 dB low at
fast_cold there, just past the 2 dB that we meant it to hold. Q1 now runs at
about 0.2 mA an emitter, where the model card's collector current bends less
than an exponential. The curvature of gm that the card gives at the chosen
size puts the third derivative at 0.70 to 0.77 of the exponential's. A model
that took that curvature read the bench 1.2 dB high at tt and 3.4 dB high at
fast_cold in probe runs on the work tree before commit 950c283, because the
cubic term and the second-order terms nearly cancel there, so any small error
of either moves the product by a lot. We keep the exponential, which reads
low, so that the sizing's IIP3 errs on the safe side at this density. The
bench holds the row by 2.07 dB at slow_hot.

Figures
-------

The sp, kick and iip3 benches (``benches/sp.sp``, ``benches/kick.sp`` and
``benches/iip3.sp``) run the sized core's netlist, written by our SPICE writer
with kit devices only, in the package of ``benches/lna_bench.inc``,
``benches/offtile.inc`` and the generated ``benches/lna_design.inc``, with
50 ohm ports and the noise figure referred to 290 K (R5). Until the bias
network exists, an ideal DC servo in the bench holds Q1's current through Riso
at the design current at tt, at 0.864 of it at slow_hot and at 1.167 of it at
fast_cold, and an ideal 1.6 V source behind 1 kohm feeds the cascode base. The
bench adds the emitter strap's allowance from ``benches/lna_design.inc``. The
figures below are from ``signoff sim signoff/gps_lna.toml sp kick iip3
--schematic`` on commit f6f5a33. The core's own rows hold the same figures
through their ``/schematic`` items in every ``signoff run``.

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
     - IIP3
   * - tt
     - 3.35 mA
     - 1.00 dB
     - 19.87 dB
     - -22.15 dB
     - -3.87 dB
     - 1.152
     - 1.0029
     - 3.4e-6
     - -9.27 dBm
   * - slow_hot
     - 2.89 mA
     - 1.54 dB
     - 17.08 dB
     - -12.73 dB
     - -3.62 dB
     - 1.177
     - 1.0024
     - 6.2e-6
     - -9.93 dBm
   * - fast_cold
     - 3.91 mA
     - 0.71 dB
     - 21.97 dB
     - -14.24 dB
     - -4.18 dB
     - 1.124
     - 1.0032
     - 1.4e-6
     - -7.27 dBm

The rows are NF of at most 2.5 dB, S21 of at least 15 dB, S11 of at most
-10 dB, mu of at least 1 over each band, a kick ratio of at most 0.5 and IIP3
of at least -12 dBm. All three schematic targets hold in the bench, S21 at
slow_hot by only 0.08 dB. The tile draws (3.35 + 0.45) mA at tt, 3.80 mA, and
4.43 mA at fast_cold by the supply row's rule. S22 has no row and is printed
for the datasheet. It is poor because RL faces the port. Above about 30 GHz mu
falls towards 1 from above, as the core and its wires become nearly lossless,
so the wide band's least lies at 60 GHz. The kick bench of commit 499b676, which
compares every late window with the one before it, reads the same ratios in
the ``make test`` run on that tree, since no later window of the core passes
its floor of 50 nV.

Crossings
---------

The corners pair the slow devices with heat and a low supply, and the fast
ones with cold and a high supply. We ran the three benches once outside CI at
the crossings that ``signoff sim`` can reach with ``--corner`` and ``--at``,
on commit f6f5a33. Ic there is rppd's sheet corner times the 5 percent drift
target at that temperature, so 1.056 of its design value with bcs at 125 C
and 0.955 with wcs at -40 C.

.. list-table::
   :header-rows: 1

   * - Crossing
     - NF
     - S21
     - S11
     - mu to 6 and 60 GHz
     - Kick ratio
     - IIP3
   * - ff, bcs, 125 C, 2.8 V
     - 1.26 dB
     - 19.29 dB
     - -14.88 dB
     - 1.126 and 1.0030
     - 1.6e-6
     - -11.39 dBm
   * - ff, bcs, 125 C, 2.2 V
     - 1.26 dB
     - 19.29 dB
     - -14.87 dB
     - 1.126 and 1.0030
     - 1.5e-6
     - -11.41 dBm
   * - ss, wcs, -40 C, 2.2 V
     - 0.83 dB
     - 20.07 dB
     - -22.01 dB
     - 1.176 and 1.0027
     - 6.0e-6
     - **none**

Every row holds at the hot fast crossing, IIP3 by 0.6 dB, where R20's probe
read -13.2 dBm for the earlier core. At the cold slow crossing the iip3 bench
prints no IIP3. Its product slope reads 3.153, just past the tolerance of
0.15, with the empty bin only 21.6 dB under the products, so the products at
-45 dBm sit near the FFT's floor there. That crossing's IIP3 is unmeasured, a
miss of the bench rather than a reading of the core. The crossings of rppd and
cap_cmim at one extreme against the transistors at the other were not run,
because ``--at`` cannot set a corner's model sections. The crossings row of
``signoff/pending`` stays open for them and for the other blocks.

Sensitivity
-----------

Each row below changes one value of the package and runs the sized schematic
at all three corners with ``signoff sim signoff/gps_lna.toml sp kick iip3
--schematic --at NAME=VALUE`` on commit f6f5a33. The Ls ends set
``ls_inductance`` to the wires of 0.65 and 0.85 mm and keep the other wire
values of 0.75 mm. The run with every bond wire at a Q of 20 gives the Ls
bundle a Q of 20 as the earlier package model did. The table gives the worst
figure of each kind and the corner where it lies. The kick ratio stayed under
1e-5 in every run, and the iip3 bench's slopes held within its tolerance in
every run.

.. list-table::
   :header-rows: 1

   * - Change
     - Worst S21
     - Worst S11
     - Worst NF
     - Least mu, 6 GHz
     - Least mu, 60 GHz
     - Worst IIP3
   * - none
     - 17.08 dB, slow_hot
     - -12.73 dB, slow_hot
     - 1.54 dB, slow_hot
     - 1.124, fast_cold
     - 1.0024, slow_hot
     - -9.93 dBm, slow_hot
   * - paddle ground 0.2 nH
     - 17.12 dB, slow_hot
     - -12.67 dB, slow_hot
     - 1.54 dB, slow_hot
     - 1.124, fast_cold
     - 1.0025, slow_hot
     - -10.08 dBm, slow_hot
   * - paddle ground 0.3 nH
     - 17.16 dB, slow_hot
     - -12.57 dB, slow_hot
     - 1.54 dB, slow_hot
     - 1.124, fast_cold
     - 1.0028, slow_hot
     - -10.23 dBm, slow_hot
   * - pads 0.10 pF
     - 17.23 dB, slow_hot
     - -11.43 dB, fast_cold
     - 1.51 dB, slow_hot
     - 1.124, fast_cold
     - 1.0036, slow_hot
     - -9.92 dBm, slow_hot
   * - pads 0.25 pF
     - 16.60 dB, slow_hot
     - **-8.65 dB, slow_hot**
     - 1.63 dB, slow_hot
     - 1.124, fast_cold
     - 1.0013, slow_hot
     - -10.16 dBm, slow_hot
   * - coupling 0
     - 16.93 dB, slow_hot
     - -13.47 dB, slow_hot
     - 1.54 dB, slow_hot
     - 1.124, fast_cold
     - 1.0024, slow_hot
     - -9.71 dBm, slow_hot
   * - coupling 0.05 nH subtracting
     - 17.32 dB, slow_hot
     - -11.67 dB, slow_hot
     - 1.53 dB, slow_hot
     - 1.124, fast_cold
     - 1.0024, slow_hot
     - -10.29 dBm, slow_hot
   * - coupling 0.15 nH subtracting
     - 18.14 dB, slow_hot
     - **-8.42 dB, slow_hot**
     - 1.52 dB, slow_hot
     - 1.124, fast_cold
     - 1.0024, slow_hot
     - -11.89 dBm, tt
   * - coupling 0.15 nH adding
     - 15.87 dB, slow_hot
     - **-9.82 dB, fast_cold**
     - 1.56 dB, slow_hot
     - 1.124, fast_cold
     - 1.0023, slow_hot
     - -8.23 dBm, slow_hot
   * - Ls wires 0.65 mm (0.300 nH)
     - 17.49 dB, slow_hot
     - -10.87 dB, slow_hot
     - 1.53 dB, slow_hot
     - 1.124, fast_cold
     - 1.0025, slow_hot
     - -10.59 dBm, slow_hot
   * - Ls wires 0.85 mm (0.432 nH)
     - 16.68 dB, slow_hot
     - -12.54 dB, fast_cold
     - 1.54 dB, slow_hot
     - 1.124, fast_cold
     - 1.0023, slow_hot
     - -9.28 dBm, slow_hot
   * - Lg's Q 20
     - 16.89 dB, slow_hot
     - -13.72 dB, slow_hot
     - 1.72 dB, slow_hot
     - 1.124, fast_cold
     - 1.0024, slow_hot
     - -9.78 dBm, slow_hot
   * - bond wires at Q 20
     - 17.02 dB, slow_hot
     - -13.05 dB, slow_hot
     - 1.58 dB, slow_hot
     - 1.124, fast_cold
     - 1.0026, slow_hot
     - -9.74 dBm, slow_hot
   * - Ic at 0.818 and 1.222 of its design value
     - 16.83 dB, slow_hot
     - -12.18 dB, slow_hot
     - 1.53 dB, slow_hot
     - 1.124, fast_cold
     - 1.0024, slow_hot
     - -10.52 dBm, slow_hot

Three runs miss a row, shown in bold, all on S11. Pads of 0.25 pF take S11 to
-8.65 dB at slow_hot, since the sizing centres the match for pads of 0.1 to
0.2 pF only. The coupling at 0.15 nH breaks S11 at either sign. The real part
of Zin follows Ls, the strap and that coupling together, and no centring holds
-10 dB over so wide a spread of their sum at every corner, which is why the
rf_in pad sits on the neighbouring edge (R24). The sizing's cases at plus and
minus 0.15 nH are listed as misses of
``test_s11_meets_the_specification_with_the_rf_in_coupling_at_either_end``.
These misses have no row in ``signoff/pending``, because they are runs of the
sensitivity table, not rows of the specification. Both stability rows hold
with a paddle ground of 0.3 nH, which the core of 3.15 mA did not (0.942 to
60 GHz at fast_cold on commit e85c041).

Every other run keeps every specification row and IIP3. Several miss a
schematic target while they meet the specification. S21 falls under 17 dB at
slow_hot with pads of 0.25 pF, no coupling, the coupling adding, Ls wires of
0.85 mm, Lg's Q of 20 and Ic at the drift limit. S11 rises over -12 dB with
pads of 0.10 pF, the coupling at 0.05 nH and Ls wires of 0.65 mm.

Hand against simulation
-----------------------

Each comparison below is a test, tight enough to catch a factor of two, a
swapped sign or a swapped port. The figures are from the test's own decks and
model, run at commit f6f5a33.

.. list-table::
   :header-rows: 1

   * - Figure
     - Our code
     - ngspice
     - Test
   * - NF at tt and 1.575 GHz
     - 0.998 dB
     - 0.998 dB
     - ``test_sizing_figures_agree_with_plain_ngspice`` (within 0.1 dB)
   * - NF at slow_hot
     - 1.560 dB
     - 1.565 dB
     - the same test
   * - Re(Zin) at tt and slow_hot
     - 44.2 and 32.8 ohm
     - 43.9 and 32.6 ohm
     - the same test (within 2 ohm)
   * - S21 at tt and slow_hot
     - 19.94 and 17.13 dB
     - 19.88 and 17.05 dB
     - the same test (within 0.2 dB)
   * - Re(Zin) falling as the coupling grows from 0 to 0.05 nH at tt
     - the model's fall
     - the sp bench's fall
     - ``test_subtracting_coupling_lowers_re_zin_in_the_model_and_in_the_bench_alike``
       (each at least 2 ohm, within 25 percent of each other)
   * - IIP3 of a bare exponential device, sqrt(8) VT at the base
     - -19.034 dBm at 290 K
     - the hand value
     - ``tests/test_iip3_model.py`` (within 0.05 dB, at 250 and 400 K)
   * - IIP3 from the FFT of a memoryless cubic
     - -11.767 dBm
     - -11.761 dBm by hand
     - ``tests/test_twotone.py`` (within 0.05 dB)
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
cascode base is an ideal 1.6 V, where a VBE stack would fall with temperature.
ngspice-45's VBIC noise routine places the thermal noise of the parasitic base
resistance rbp across the emitter resistance, and the sizing models it in the
same place so that it agrees with the benches. The core has no layout yet, so
no figure here has met a parasitic, and the capacitance between the rails of
the other blocks is not in the bench. The iip3 bench holds the bias frozen by
its ideal servo, where the real servo follows the signal's rectified current
slowly.
