Noise sizing of the LNA core
============================

This study settles the sizes of the LNA core from analysis before it is drawn.
The core is an inductively degenerated npn13G2 cascode. Q1 takes the signal at
its base through the off-tile Lg, its emitter goes to ground through the
off-tile Ls, and the cascode Q2 hands the current to the rppd load RL. A
cap_cmim Cbe from base to emitter sets the real part of the input impedance
with Ls, and the bias reaches Q1's base through Riso, decoupled at its far end.

The chosen sizes
----------------

``size_lna()`` in ``quadbias.analysis.sizing`` returns the sizes below, and
``SIZED`` in the same module holds them written out, so that a build needs no
ngspice run. ``test_written_sizes_are_what_the_sizing_returns`` holds the two
equal. The design collector current is stated there once, and the build writes
it with Lg and Ls into ``benches/lna_design.inc`` for the benches.

.. list-table::
   :header-rows: 1

   * - Part
     - Size
     - Why
   * - Q1
     - 2 units of npn13G2 with Nx = 8
     - The least current at which the noise-optimal source resistance at tt
       lies within 5 percent of 50 ohm, with NF at slow_hot within 1.8 dB.
   * - Collector current
     - 3.1 mA
     - The same search. Q1's share of the 4.5 mA target is 4.05 mA.
   * - Cbe
     - 1.02 pF
     - Centres the input match over the three temperatures and the three
       capacitor corners.
   * - Lg
     - 8.4 nH, off the tile
     - Tunes out the input reactance at 1.575 GHz with Cbe.
   * - Ls
     - 0.5 nH, off the tile
     - A practical bond wire and package ground. More Ls only costs gain.
   * - RL
     - 240 ohm
     - The most that the servo's 0.75 V drop allows at 3.1 mA, since the 17 dB
       target is out of reach.
   * - Q2
     - 2 units of npn13G2 with Nx = 4
     - The plan's cascode, kept.
   * - Riso and the three 5 pF capacitors
     - 5 kohm, 5 pF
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
small circuit for the noise parameters (Fmin, Ropt, Xopt, Rn), the input
impedance and the S-parameters, with Lg and Ls and their series resistance
(Q of 30 and 20), Cbe, an emitter-strap allowance of 0.05 nH and 0.2 ohm until
the strap code exists (R8), the cascode and RL, and the noise of the bias node
through Riso and its decoupling (R4). The small-signal values come from
ngspice operating points of the kit's npn13G2 at each corner
(``quadbias.analysis.smallsignal``). As the feedback thesis states in its
section 3.4 (Performance Characterization of a Low-Noise Amplifier Transistor
with Series Inductive or Parallel Capacitive Feedback), a lossless series
inductance leaves Fmin unchanged and shifts the optimum source impedance by its
reactance, and ``test_lossless_series_inductance_keeps_fmin_and_shifts_zopt_by_its_reactance``
holds our model to it.

The sizing designs at the corners (R6, R7). Ic is 10 percent low at slow_hot
and 10 percent high at fast_cold, because the rppd sheet corners move the
reference that sets it, RL follows the rppd sheet and its temperature
coefficient, and cap_cmim is 10 percent high and low.

Figures
-------

The sp bench (``benches/sp.sp``) runs the sized core's netlist, written by
our SPICE writer with kit devices only, with the off-tile models of
``benches/offtile.inc``, 50 ohm ports and the noise figure referred to 290 K
(R5). Until the bias network exists, an ideal DC servo in the bench holds the
design current at every corner through Riso, and an ideal 1.6 V source feeds
the cascode base. The figures below are from ``signoff sim
signoff/gps_lna.toml sp --schematic --corner CORNER``, run on the work tree
of commit 3171332, which added this study.

.. list-table::
   :header-rows: 1

   * - Corner
     - nf_db (row: at most 2.5)
     - s21_db (row: at least 15)
     - s11_db (row: at most -10)
     - mu_min (row: at least 1)
   * - tt
     - 0.97
     - 16.84
     - -23.34
     - 1.161
   * - slow_hot
     - 1.59
     - 14.88
     - -13.02
     - 1.186
   * - fast_cold
     - 0.64
     - 18.31
     - -17.01
     - 1.132

The sizing's own figures, with Ic moved at the corners as above, are NF of
0.98, 1.64 and 0.63 dB, S21 of 16.51, 14.16 and 18.18 dB, and the worst S11
over all nine temperature and capacitor cases is -13.5 dB.

What the sized schematic misses
-------------------------------

S21 at slow_hot misses the specification's 15 dB by 0.12 dB in the bench, and
the schematic target of 17 dB by 2.1 dB. A matched degenerated stage has a
transconductance of about 1 / (2 w (Ls + strap)), so with the practical 0.5 nH
of Ls its gain into RL in parallel with the 50 ohm port is capped, and the
output coupling capacitor's reactance costs another 0.64 dB. At slow_hot gm
falls with temperature, the real part of the input impedance drops to about
33 ohm and the match leaves a further dB. A match sized for gain first, with
the worst S11 at -12 dB, reaches 14.7 dB by the sizing, and a larger array that
reaches 15.3 dB moves Ropt to 91 ohm. A smaller Ls leaves no array with Ropt at
50 ohm within the current budget. Meeting 17 dB therefore needs a decision above
the sizing, such as a lower emitter inductance or an output match, and until
then the row stays in ``signoff/pending`` with this figure, and
``test_s21_meets_its_target_at_slow_hot`` is a listed miss.

Hand against simulation
-----------------------

Each comparison below is a test, tight enough to catch a factor of two, a
swapped sign or a swapped port.

.. list-table::
   :header-rows: 1

   * - Figure
     - Our code
     - ngspice
     - Test
   * - NF at tt and 1.575 GHz
     - 0.982 dB
     - 0.985 dB
     - ``test_sizing_figures_agree_with_plain_ngspice`` (within 0.1 dB)
   * - Re(Zin) at tt
     - 48.2 ohm
     - 47.9 ohm
     - the same test (within 2 ohm)
   * - 3 dB pad referred to 290 K at -40, 27 and 125 C
     - 2.553, 3.075 and 3.741 dB
     - 2.553, 3.075 and 3.741 dB
     - ``test_pad_reads_its_loss_at_its_own_temperature_and_more_against_290_kelvin``

The ngspice side of the first two is a plain sp deck of the sized stage with
the kit's npn13G2 and ideal passive parts, run in the test itself at tt and
slow_hot. The pad's expected figures are the architecture's 2.55, 3.07 and
3.74 dB.

What is not in these figures
----------------------------

The bench's bias source is ideal and noiseless, so the bias node's noise (R4)
is in the sizing's NF but not in the bench's. The emitter strap enters the
sizing as an allowance and the bench not at all, until the strap code and its
include exist (R8). The cascode base is an ideal 1.6 V, where a VBE stack would
fall with temperature. ngspice-45's VBIC noise routine places the thermal noise
of the parasitic base resistance rbp across the emitter resistance, which
reads about 0.1 dB more NF at slow_hot, and the sizing models it in the same
place so that it agrees with the benches.
