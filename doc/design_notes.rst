Design notes
============

Each note records a failure met while the first cut was designed, with its cause and the fix that is now in the design. Figures come from schematic runs at tt unless a corner is named.

Bias and VTC
------------

**VBN and VCN kicked at every ramp.** The first discharge source was switched off between ramps. Each ramp start then pulled VBN from 0.83 V to 1.05 V, and the VTC gain fell to 5.8 ps/mV. The source now conducts all the time: a steering switch (MDUMP in ``vtc_half``) sends its current to VDD between ramps, and 0.8 pF of MIM decouples VBN and VCN in ``bias_core``.

**Trip level too low.** A trip inverter with a standard PMOS could not trip above about 0.75 V, which gave ramps of 8 to 9 ns at zero input. The trip inverter now has an LVT PMOS, which puts the trip level near 1 V and the zero-input ramp at 5.6 ns.

**First conversion after the operating point.** The clocked bias settles to a slightly different point than the DC solution, so the first conversion after ``.op`` read about 1.5% low at ff_hot. The ``vtc`` and ``offset`` benches run one unmeasured conversion first, and ``convert`` starts with a conversion of its first sample that it does not read.

**Master current under the sign-off settings.** signoff runs ngspice with ``ngbehavior=hsa``, which gave about 9% less I_B than a plain run. The beta multiplier's resistor was sized under signoff's settings (I_B = 10.06 uA at tt).

Vernier
-------

**Multi-finger devices refused by the model.** An NMOS of W=6 nf=3 L=2 failed the model's parameter check (negative Pclm). Parallel copies of a kit device are written with ``mult`` instead of ``nf``.

**Delay cells 1.6 times too slow.** The first delay cell starved its node with 5 units of the master device (W=2 L=2) at 10 uA each, so about 50 uA discharged a 3x3 um MIM unit (19.8 fF) plus its MOS load through about 0.9 V. The slow and fast cells took 241 ps and 169 ps, and the step was 71 ps instead of 50 ps, which put the ramp codes 0 and 63 out of reach. ``line_bias`` now mirrors the master units into a line reference of a short-channel unit (NMOS W=1 L=0.5, PMOS W=3 L=0.5), and each cell starves through 12 NMOS and 10 PMOS units of the same geometry, so the cell current stays a fixed ratio of I_B (180 uA in the fast line, 120 uA in the slow line). The step is now 49.5 ps at tt.

**Mid-scale delay with the wrong line ratio.** The first cut set the slow and fast line currents in the ratio 3:5. The 16 fast cells of the mid-scale equal 32 steps only when the ratio is 2:3, so the zero-input code moved far from 32. The master mirror in ``line_bias`` now has two fixed units and a third unit switched by TUNE, so the two lines run at exactly 20 uA and 30 uA of reference current.

**Reset wave too slow.** With a weak PMOS starving source the falling edges had not cleared the lines 40 ns after a launch, and a second launch found the lines still high from tap 14 on. The PMOS unit was widened to W=3 L=0.5 (a W=1 unit ran out of saturation near the trip level) and the reset switch to W=2.3. Both launches of ``vernier_steps`` now give the same stage delays within 0.5 ps at every corner.

**Trim switch that never turned on.** A first trim put an NMOS pass switch in a PMOS mirror finger, whose source sat at 0.93 V, so body effect kept it off at TUNE = 1.6 V. The switch now sits in the source of the third master unit, at VSS.

**Measures that collided with printed figures.** ``vernier_steps`` first measured each tap time under the same name that it later printed in ps, so every tap figure appeared twice with different values and the linearity bench refused it. The raw measures are now named ``at_ts_K`` and so on. ``fullscale`` ran its measures both from a control block and at the end of the run, and the second pass failed, so it now has no control block.

**Detector offsets under mismatch.** The first offset sweep covered only plus and minus 8 ps around the nominal offset of -30 ps, and a second one covered -62 ps to +2 ps. Under mismatch the lead between a detector's own D and CLK pins differed from the source lead by up to about 40 ps, so some detectors already read 1 in the first cycle and never flipped inside the sweep, which voided mismatch samples 3, 5, 6 and 10 of the first linearity runs. The sweep now covers -150 ps to +4 ps of source lead in 2 ps steps. D comes from a pulse source whose period is 2 ps shorter than the clock's, so the lead grows by one step a cycle without a long PWL, and the cycle is 2 ns instead of 4 ns. Each detector sits in a small fixture with its two tap buffers and an encoder input as its Q load, and its offset is still referred to its own pins. A detector already high after the first cycle, or never high, prints a failed figure, which voids the linearity run rather than feeding it a made-up offset. The nominal offset moved from -34.6 ps to -31.9 ps with the new fixture (tt, 20 ps step), a shift common to all 63 detectors that moves no code edge against another.

The wider sweep did not remove the voids. In the clean-clone run of ``.ci/run``, mismatch samples 2 and 3 each had one detector (14 and 3) that never flipped. Their D pins received the first edge about 34 ps later than nominal, while the CLK pins across one sample spread by 40 ps. All 63 fixtures hang on one 1 kOhm source per pin, so the buffers see slow edges, and their threshold mismatch turns into tens of picoseconds of pin-lead spread. The sweep ends at +4 ps of source lead, short of those detectors' thresholds. The fixture inputs need sharp edges (a driver per fixture, as a delay cell drives its own tap buffer), and the sweep must extend further towards positive lead. This is open, and the mismatch rows stay in ``signoff/pending``.

Phase detector
--------------

**Slow and missing decisions at a detector's threshold.** The first detector compared D with its own inverse (DB, from an inverter inside the cell), so at a tie the StrongARM compared two signals that were both moving through mid-rail, and DB turned its own leg off while the latch still had to regenerate. The design bench ``benches/detector.sp`` drives one detector through two tap buffers from its own sources, bisects the lead of D over CLK to the threshold and times the decision at 10, 1, 0.1 and 0.01 ps either side of it, each from the opposite latch state. On the first cut at tt the D-leading side took 258 ps, 757 ps, 2.65 ns and 3.66 ns, and on the other side Q never fell within the 4 ns clock phase at 1, 0.1 and 0.01 ps from the threshold.

The data input now works against a reference leg (M3) whose gate sits at VDD. At half the width of the data device the threshold falls where D is partly on, and both legs keep conducting after D has risen, so the cross-coupled pair regenerates with a pull-down on each side. A first version of this with standard devices in the cross-coupled pair still took 1.67 ns at 0.01 ps at ss_cold, because both outputs hovered near 0.75 V, where the latch devices are close to their thresholds at 1.62 V and -40 C, and the split grew with a time constant of about 145 ps. The cross-coupled pair is now LVT (NMOS W=0.84 L=0.15, PMOS W=0.84 L=0.35).

The set-reset latch is now a NOR latch fed through two inverters with a low trip level (NMOS W=0.84 against a PMOS of W=0.42 L=0.3). A StrongARM output asserts its latch input only once it has fallen well below mid-rail, which the two outputs do not do together (on the bench set and reset never rose above 24 mV at the same time), so the latch is never released from a state with both inputs asserted. Because neither input is asserted while both outputs sit near mid-rail, a detector still undecided when CLK falls leaves the latch in its previous, complementary state. The inverter on D is gone, and a PMOS gate load of W=1.5 on D makes both pins draw the same charge over a rising edge.

The bench reads (schematic, ``signoff sim`` on a scratch configuration, decision time from CLK at VDD/2 to the later of Q and QB at VDD/2):

.. list-table::
   :header-rows: 1

   * - Corner
     - Threshold, D lead at the pins (ps)
     - Decision at 10 ps (ps)
     - Latest decision, at 0.01 ps (ps)
     - Set and reset together, highest (mV)
     - D / CLK pin (fF)
     - 63 detectors at 25 MS/s (mW)
   * - tt
     - -8.58
     - 365
     - 576
     - 11
     - 3.28 / 3.29
     - 0.103
   * - ss_cold
     - -11.27
     - 551
     - 872
     - 6
     - 2.99 / 2.96
     - 0.084
   * - ff_hot
     - -7.28
     - 278
     - 461
     - 24
     - 3.54 / 3.57
     - 0.145

Every decision at every lead was complementary, at the rails and held through the precharge. The first cut read a threshold of -28.95 ps and 0.103 mW at tt on the same bench, so power is unchanged, and the threshold of every detector moved by about +20 ps (0.4 LSB), which the offsets taken from block runs carry. Over 10 mismatch samples at tt the threshold at the pins has a sigma of 4.7 ps (-14.8 ps to +2.2 ps), and the latest decision stays within 622 ps.

The bench is outside CI. To run it, add a ``[[bench]]`` with ``deck = "benches/detector.sp"`` and ``cell = ["phase_det", "sky130_fd_sc_hd__inv_1"]`` to a copy of ``signoff/lanetimeadc.toml`` kept outside the repository, and call ``signoff sim`` on that copy. One corner takes about 85 s of CPU. The sources are tanh steps rather than PWL ramps, because a PWL breakpoint at one bisection lead of one mismatch sample stopped the transient with a timestep too small.

Encoder and benches
-------------------

**Encoder bits above 31 lost in co-simulation.** ngspice's Icarus bridge passed only the low 32 bits of a wider port, so a 63-bit thermometer port read zeros in its upper bits and the codes came out wrong. ``rtl/encoder_cosim.sv`` splits the thermometer bus into three 21-bit ports.

**Whole-converter run over its CPU allowance.** One 17-conversion run of the whole converter with a 20 ps step argument took 16.4 CPU minutes at tt, over the 15 minutes allowed for one corner. A first answer split ``convert`` into four parts of four samples, each with its own lead-in conversion. The parts cost more CPU in all, and run together at three corners they needed about 38 GB on a 24 GB machine, so the kernel killed ngspice runs; run one after another they took about three hours a corner beside other runs, and the CI run of that cut passed its time limit and did not land. ``convert`` is now one run again, with the 0.1 ns step argument of the plan and ngspice's KLU solver with device bypass (``.options klu bypass=1`` in the deck). A five-conversion copy took more than 13 minutes with the default solver and 6.3 minutes with KLU and bypass. KLU alone, and KLU with the trapezoidal method, failed at the first time point, and KLU alone fails at the operating point of ``fullscale``; with bypass both converge. The 17-conversion run now takes 18.4 CPU minutes at tt, still over the 7 minutes aimed at; ``doc/cpu_time.rst`` shows where the time goes (device evaluation, about 5 Newton iterations a time point).

**Device bypass moves the picosecond figures.** Bypass skips a device's evaluation while its terminal voltages barely move, and that shifts the cell delays. ``fullscale`` read (copies of one signoff run folder, schematic; the tt rows on a deck of four conversions, the ff_hot rows on a deck with a fifth, lead-in conversion):

.. list-table::
   :header-rows: 1

   * - Corner and settings
     - Slow cell (ps)
     - Fast cell (ps)
     - Step (ps)
     - Gain (ps/mV)
     - Full scale, normalized (mVpp)
   * - tt, 10 ps step argument, no bypass
     - 260.86
     - 210.92
     - 49.94
     - 10.35
     - 308.9
   * - tt, 20 ps step argument, no bypass
     - 260.55
     - 210.80
     - 49.74
     - 10.35
     - 307.6
   * - tt, 50 ps step argument, no bypass
     - 258.66
     - 209.56
     - 49.11
     - 10.37
     - 303.2
   * - tt, 20 ps step argument, KLU with bypass
     - 255.19
     - 207.13
     - 48.05
     - 10.28
     - 299.0
   * - ff_hot, 20 ps step argument, no bypass
     - 148.43
     - 127.58
     - 20.85
     - 5.17
     - 234.6
   * - ff_hot, 20 ps step argument, KLU with bypass
     - 131.28
     - 117.62
     - 13.66
     - 3.91
     - 203.3

The step is the difference of two delays five times its size, so a 1% error in each cell delay becomes about 5% in the step. At ff_hot bypass cut the step by a third, so ``fullscale`` runs without bypass, with a 50 ps step argument that reads 1.8% below the 10 ps run at tt. ``convert`` keeps bypass, because without it one corner would take well over half the CI budget. Its verdicts hold margin against that error at tt and ff_hot: at tt the codes sit within one code of the earlier runs without bypass and with a 20 ps step argument (0 0 0 0 4 10 16 22 29 35 40 46 52 58 63 63 against 0 0 0 0 5 10 16 22 28 34 39 45 51 57 62 63, both with no error), and the latest decision comes 6.8 ns inside the 30 ns limit. At ff_hot the normalized full scale without bypass (234.6 mVpp, 258 mVpp at 1.98 V) is still inside the ramp's 416 mVpp, so codes 0 and 63 are reached either way. The ramp codes of ``convert`` away from tt are therefore not used as figures.

**Settling edges counted as conversions.** The first ``fullscale`` run at ff_hot with bypass read a gain of 0.004 ps/mV, because START and STOP crossed mid-supply in the first picoseconds after the operating point and the measures counted that as the first conversion's edges. Each measure now searches from its own sampling edge (``td``), and a lead-in conversion that is not read comes first, because the first conversion after the operating point reads short.

**Operating point of the whole converter.** The direct operating point of the whole converter did not converge, and ngspice fell back to gmin stepping, source stepping and finally a transient operating point. Without the encoder's XSPICE devices that alone took 577 s of CPU at tt, about half of what a ``convert`` part was thought to cost. Each block converged on its own, and the failure came only with the VTC driving the lines, where the chains of 79 high-gain stages flipped from one Newton iterate to the next. The whole-converter benches now include ``.nodeset`` lines for the idle state (START and STOP low, every cell output and tap low, every starved node and tap-buffer input high, every detector precharged with Q low), written by ``scripts/idle_nodesets.tcl`` from ``spice/vernier.spice`` into ``build/bench/idle_nodesets.inc``. The direct solution then converges (106 s for the same deck). With the encoder's XSPICE devices the operating point takes two analog passes, about 4 minutes of CPU while other runs shared the machine; with KLU and bypass it now takes about 9 s.

**Truncation tolerance lowered by XSPICE.** ngspice lowers ``trtol`` from 7 to 1 as soon as a deck holds an XSPICE device, and the encoder's bridges and ``d_cosim`` are such devices. The ``convert`` parts therefore took 5137 time points for one conversion where every other bench would take 3235 (64 ns run at tt, 1047 s against 753 s of CPU). ``convert.sp`` sets ``xtrtol=7``, which keeps ngspice's default tolerance and the same accuracy as the block benches. A larger maximum step was also tried and dropped, because it moved the tap-62 Vernier spacing by 10 ps (0.3 LSB), and a relative tolerance of 2e-3 moved it by 110 ps.

**Command-bench runs without signoff's simulator settings.** ngspice reads ``.spiceinit`` from its working folder, and signoff writes one only for its own deck runs, so ``convert`` and the block runs of ``linearity`` ran without ``ngbehavior=hsa`` and without ``num_threads=1``. Under a different behaviour setting the master current differs by about 9%. ``start_run`` in ``scripts/spice_run.tcl`` now writes the same settings into each run folder.

Stage delays with START leading by 4 ns and by 1.6 ns
-----------------------------------------------------

Design-review finding DR-2 asks whether a stage's delay depends on which edge leads. ``vernier_steps`` launches START 4 ns ahead of STOP and, 40 ns later, 1.6 ns ahead. The mean cell delays from taps 0 and 62 agree within 0.5 ps at each corner (schematic, ``signoff sim signoff/lanetimeadc.toml vernier_steps --corner NAME``, run while ``vernier_steps`` was still listed as a bench of its own; ``linearity`` now runs the same deck).

.. list-table::
   :header-rows: 1

   * - Corner
     - Slow cell, 4 ns / 1.6 ns (ps)
     - Fast cell, 4 ns / 1.6 ns (ps)
     - Step, 4 ns / 1.6 ns (ps)
   * - tt
     - 259.8 / 259.6
     - 210.3 / 210.2
     - 49.47 / 49.4
   * - ss_cold
     - 539.6 / 540.1
     - 411.7 / 411.9
     - 127.9 / 128.2
   * - ff_hot
     - 147.0 / 147.0
     - 126.2 / 126.2
     - 20.8 / 20.8

Vernier cells, second cut
-------------------------

**Step that did not follow the VTC gain.** In the first cut the slow and fast cells were one cell at two line currents (2:3), so the step was the difference of two large delays, each carrying its own mirror error, its own charge shared from the node under the input switch and its own unstarved share. The step moved by 2.59 and 0.42 times at ss_cold and ff_hot while the VTC gain moved by 1.84 and 0.50. The cells now carry one starving current in both lines and differ only in their count of MIM units (one in a fast cell, two in a slow cell, five in a mid-scale cell). The step is then one unit of charge over the starving current, and every charge or delay that does not scale with the MIM count (the MOS share of the starved node, the charge taken by the node under the input switch, the restoring inverter) is the same in both lines and cancels. A scratch chain of seven slow and seven fast cells on one line bias, read against the first cut's VTC gain, gave a normalized full scale of 284, 324 and 312 mVpp at tt, ss_cold and ff_hot, where the first cut's cells gave 303, no value and 229 mVpp.

**Reset current during the ramp.** A reset PMOS driven by IN conducts together with the input switch during the input edge, and a fast cell's starved share is shorter than that edge. The reset is now a phase of its own: ``line_reset`` pulls ARM low once CLK is high and both line ends have fired, after a hold-off of about 1 ns for the last detectors, and holds it low until CLK falls. While ARM is low every starved node is precharged and the arming switch in series with the input switch keeps the starving source from fighting the precharge. No falling edge runs down the lines any more, so the narrowest-pulse concern of the falling-edge reset no longer applies.

**Current limited by the input edge.** With the input switch on top of the starving source and a single restoring inverter, the node between them sat at 0.17 V at mid-ramp in a first scratch cell, so the switch and not the starving source set the current, and fast and slow cells carried different currents. The input switch is now 4 um wide and the starving source 12 um at L = 1, so the source is in saturation before a fast cell trips. A three-inverter restoring chain was tried for sharper edges and dropped, because it added 140 ps to every cell.

**Arming switch at the foot.** With the arming switch under the starving source its drop degenerated the source by a corner-dependent amount, and the normalized full scale at ss_cold read 11% above tt. The arming switch now sits above the input switch, so the starving source has its source at VSS, as its diode does in ``line_bias``.

**Trim pair in weak inversion.** The first trim pair of ``line_bias`` (W = 4, L = 1) compared TUNE with VDD/2 in weak inversion, so the 90 mV by which VDD/2 moves at 1.62 V and 1.98 V swung 80% of the trim tail and moved the line current by 15%. The pair is now W = 0.5, L = 4 in strong inversion, and the diode current over the master current reads 3.09, 2.86 and 3.14 at tt, ss_cold and ff_hot. The master mirror itself was first drawn as W = 6, L = 6 for matching, and gave 21% more than the bias_core unit it copies because of the length dependence of the threshold, so it is one W = 2, L = 2 unit again.

**Lines not precharged after the operating point.** With the line reset nodeset to its released state, the operating point left every starved node floating at a leakage level, and the first launch of ``vernier_steps`` read slow cells 20 ps fast. The reset holds the lines precharged whenever CLK is high, so the idle nodesets now put the reset latch in its set state.

Detector offsets by bisection
-----------------------------

The first ``detector_offsets`` deck swept the lead of D over CLK through 77 clock cycles of one 158 ns transient, and all 63 fixtures hung on one 1 kOhm source per pin. Each tap-buffer input therefore saw the gate load of 63 buffers and a slow edge, and the buffers' threshold mismatch turned into tens of picoseconds of spread in the lead at the detector pins. Detectors whose thresholds fell outside the sweep voided their mismatch samples, and a ``linearity`` run took about 20 CPU minutes.

Each fixture now has its own source and its own 1 kOhm on each pin ahead of its two tap buffers, so every detector sees an edge as sharp as a tap buffer gives, and Q drives one ``sky130_fd_sc_hd__inv_1``. The deck finds the 63 thresholds at once by bisection inside one ngspice run. Each fixture takes its own lead parameter, and a ``.control`` loop sets all 63 leads with ``alterparam``, resets, runs a 2.3 ns transient with one clock edge, reads every Q and halves every bracket. The bracket starts at -132.4 ps to +72.4 ps of source lead and is 0.05 ps wide after 12 runs. A last run at the midpoints measures the lead between each detector's own D and CLK pins, which is printed as ``off_K``. A detector whose bracket never left one of its ends, or whose Q was not low before the edge, prints a failed figure, and ``linearity`` then fails.

.. list-table::
   :header-rows: 1

   * - Run (schematic)
     - Offsets (ps)
     - CPU of the deck (s)
   * - tt
     - -30.99 for every detector
     - 140
   * - ss_cold
     - -39.63 for every detector
     - 122
   * - tt, mismatch sample 2
     - -34.3 to -27.6
     - 132

The CPU times were taken while other simulations loaded the machine. Without that load a run step costs about 4 s (1.7 s of it the ``reset``, which expands every kit device again), so a nominal run takes about a minute.

Several settings of the deck avoid traps that were met on the way:

- PWL corners are breakpoints, and with 63 D edges at 63 different leads a mismatch run needed about 700 time points a step against 70 without mismatch. The sources are therefore smooth tanh edges (about 33 ps from 10% to 90%).
- Without breakpoints the default ``reltol`` lets the step run across the edges. At 1e-3 the offsets of sample 2 read 6 ps low on average and up to 13 ps low against a 10 ps step with ``reltol=1e-4``. The deck sets ``reltol=1e-4``, and a five times smaller step (10 ps) then moves the offsets of sample 2 by 0.07 ps on average and by at most 0.24 ps.
- After the first ``reset`` each control-language statement costs about 2 ms, so the loop keeps few statements per detector and narrows the brackets with 63-element vectors in the ``const`` plot. ``$&name[index]`` prints nothing, and ``$&`` prints six significant digits, so the leads are whole femtoseconds.
- The set-reset latch holds either state at the operating point. A ``.nodeset`` starts it with Q low, and the last run checks that Q is low before the edge. A variant that cleared Q with an extra clock cycle and 0.35 ns of precharge read every offset 3.1 ps higher, a shift common to all detectors that moves no code edge against another.

The deck prints ``undecided``, the count of readings with Q still between 10% and 90% of the supply at the end of a run. It reads 63 at tt (the 63 equal detectors in one late step), 189 at ss_cold and 53 in sample 2 at tt. Such readings come only from leads close to a threshold.

Offset of the VTC trip stage
----------------------------

The input-referred offset sigma is 5.97 mV over 20 mismatch samples (``signoff sim signoff/lanetimeadc.toml offset --corner tt --samples 20``), against the specification's 6 mV and the 4.5 mV aimed at on the schematic. The trip inverter of ``vtc_half`` sets most of it. Its trip level is the switching point of an inverter made of an LVT PMOS (MPTRIP, W=6 L=1) and a weak NMOS (MNTRIP, W=1 L=2), both gated by the top plate, so the threshold of each device moves the trip level in proportion to its share of the inverter's transconductance (0.65 for the PMOS, 0.35 for the NMOS at tt). A millivolt of trip level costs about 12 ps, because the top plate ramps at 82 mV/ns.

The contributions below come from a copy of the ``vtc`` deck at zero input in which one device of the START half-cell at a time had a 5 mV source in series with its gate (the resistors were lengthened by 1% instead). Each sensitivity was multiplied by the kit's mismatch sigma for that device and divided by the gain of 10.3 ps/mV.

.. list-table::
   :header-rows: 1

   * - Device
     - Sensitivity (ps/mV)
     - Threshold sigma (mV)
     - Input-referred, one half-cell (mV)
   * - MPTRIP (pfet_01v8_lvt, W=6 L=1)
     - 8.26
     - 4.45
     - 3.56
   * - MNTRIP (nfet_01v8, W=1 L=2)
     - 3.87
     - 2.37
     - 0.89
   * - MSRC (discharge source)
     - 16.9
     - 0.42
     - 0.69
   * - MNB1 (second inverter)
     - 0.44
     - 13.4
     - 0.57
   * - R1 and R2 (degeneration, 0.29% each)
     - 16.8 per % of R
     - 
     - 0.47 each
   * - MDUMP (steering switch)
     - 0.39
     - 8.7
     - 0.33
   * - All devices of the half-cell
     - 
     - 
     - 3.86 (5.45 for the pair)

Everything outside the trip stage adds about 1 mV per half-cell, so the 4.5 mV aim needs the trip stage at about 3 mV per half-cell or less, and lower still once extraction adds top-plate capacitance. The discharge-source terms scale with the ramp length, so a shorter pedestal also helps them.

Two limits make this hard to reach with the present inverter:

- Gate area on the top plate is expensive. The kit's matching constant of pfet_01v8_lvt (10.9 mV um) is three times that of nfet_01v8, and both trip devices are near or in inversion during the ramp, so their gate capacitance loads the top plate in full. An inverter of W=8 L=1.5 (PMOS) and W=1 L=4 (NMOS) slowed the ramp from 82 to 67 mV/ns and lengthened the zero-input ramp from 5.60 ns to 7.56 ns. Every millivolt of trip level is then referred to the input through a larger (C_S + Cp)/C_S, which takes back most of what the area gains.
- The trip level is boxed in by the corners. The ramp at the largest input of the ``vtc`` bench starts about 0.52 V below VDD (1.28 V at tt), so near 1.10 V at ss_cold and 1.46 V at ff_hot. The inverter's switching point moves by about -0.21 V to ss_cold and +0.24 V to ff_hot (DC sweeps: 1.06 V at tt, 0.85 V at ss_cold, 1.30 V at ff_hot), so it cannot be raised much at tt to shorten the pedestal without reaching the ramp start at ff_hot. Sizes that lifted the tt switching point to 1.13 V to 1.18 V put it at 1.41 V to 1.48 V at ff_hot. A standard-threshold PMOS, which matches better, switches at about 0.74 V at tt and lengthens the pedestal.

Weakening the NMOS to pay for a larger PMOS moves the share of the trip level onto the PMOS. A PMOS of W=8 L=1 with an NMOS of W=0.6 L=2 kept the ramp rate (81 mV/ns), but the PMOS share rose to 0.74 and the half-cell total stayed at 3.8 mV.

A trip stage that removes the device thresholds from the trip level looks necessary. One form is an inverter that is auto-zeroed while the top plate is precharged and that is AC-coupled to the top plate, with a step from DIS on a second capacitor setting the trip level at a fixed fraction of VDD below the precharge level. That fraction tracks VDD at the corners (about 0.11 V lower at ss_cold and 0.11 V higher at ff_hot than at tt). A first trial of that form (two 3 x 3 um MIM units from the top plate, one 2.63 x 2.63 um unit from DIS, an inverter of W=0.42 L=1 and W=0.84 L=1, about 3 uA a half-cell while it is auto-zeroed) tripped and converted at tt, but its coupling step was too small (trip at 0.92 V) and the slow inverter lagged its own switching point by about 0.1 V at the trip. Before such a stage can land, the coupling step, the inverter's speed against its auto-zero current, and the matching of the two coupling capacitors (about 0.2% of ratio sigma is already 1.4 mV of trip level on a 0.69 V step) must be sized together. The offset row keeps its 5.97 mV until then.

**The first output inverter, missed by the table above.** The table perturbed one device at a time and left out the PMOS of the first output inverter (MPB1). A second count switched off the threshold mismatch of chosen devices instead: the kit's models divide each device's threshold mismatch by the square root of its ``mult`` parameter, and nothing else in the model uses it, so a copy of the ``vtc_half`` netlist with ``mult=1e6`` on every other device leaves only the chosen ones varying. ``offset`` over 20 samples at tt, schematic (``signoff sim`` on a configuration kept outside the repository):

.. list-table::
   :header-rows: 1

   * - Devices left varying (both half-cells)
     - Offset sigma (mV)
   * - none
     - 0.17
   * - MPTRIP
     - 3.64
   * - MNTRIP
     - 1.47
   * - MNB1 and MPB1 (first output inverter, minimum size)
     - 3.62
   * - MNB2 and MPB2
     - 0.16
   * - MSRC
     - 0.78
   * - the switches (MSW, MBOT, MPRE, MDIS, MDUMP, MCAS, MNDIS, MPDIS)
     - 1.22
   * - all
     - 5.97

The first output inverter switches on the trip inverter's slow output, so its own threshold mismatch reaches the time of the edge. At W=1 L=0.5 (NMOS) and W=2 L=0.5 (PMOS), 16 times the minimum area, its share fell to 0.61 mV and the total to 4.53 mV, with the zero-input ramp 0.05 ns longer. Its gate loads only the trip inverter's output, not the top plate. MPTRIP at W=12 L=2 would take the total to 3.43 mV, but it lengthened the zero-input ramp by 3.1 ns at tt, which the latest decision at ss_cold cannot afford, and W=9 L=1.5 gave 3.59 mV for 1.2 ns. The output inverter alone was kept.

Drawn VTC core
--------------

``vtc_half``, ``vtc_clock`` and ``bias_core`` are drawn by the Magic scripts in ``layout/``, and the converter's benches simulate their extracted netlists (capacitance only). Each block passes DRC and LVS in its own configuration (``signoff/vtc_half.toml``, ``vtc_clock.toml``, ``bias_core.toml``).

**Top-plate wiring of the first drawing.** The first ``vtc_half`` layout put the bottom plates on one metal3 sheet under the whole array, ran the top-plate metal4 straps over it, and routed TOP beside TRIP to the left edge. Extraction then added 17.9 fF from TOP to BOT (on top of the MIM units, so C_S rose by 9% and with it the VTC gain), 16 fF from TOP to the rails, and 3.9 fF from TOP to TRIP, which the trip inverter's gain multiplies like a Miller capacitance. At tt the zero-input ramp grew from 6.32 to 8.73 ns, the gain from 10.37 to 11.31 ps/mV, and the full scale fell to 277 mVpp, below its 288 mVpp limit. At ss_cold the ramp reached 15.6 ns, and ``convert`` read 223 late decisions.

The redrawn array has one bottom-plate strip a row, joined at one end, with the top-plate bar over bare field between the rows, and TOP leaves the array on its own side, away from TRIP. Each unit's top contact was cut to a 0.35 um square at the edge that faces the bar, because Magic counts the metal4 over the contact as wiring to the unit's own bottom plate. TOP to BOT is now 3.4 fF, TOP to TRIP 0.50 fF, and the zero-input ramp 7.55 ns at tt, with the gain 1.9% above the schematic's. Removing every wiring capacitance of the block in a copy of the deck gives back the schematic's ramp, and removing only the top plate's leaves 6.88 ns, so TRIP and the output inverter's nets carry the rest.

**Latest decision at ss_cold.** With the drawn core, ``convert`` at ss_cold reads a latest decision of 30.39 ns and four late decisions, against 28.66 ns with the schematic ``vtc_half`` and the other two blocks extracted (``signoff sim`` of ``convert`` at ss_cold, extracted blocks, KLU with bypass). The extracted top plate and trip nets lengthen the zero-input ramp at ss_cold from 11.4 to 13.5 ns. A weaker trip NMOS (L=3 and L=4) lengthened the ramp further, because its gate adds to the top plate. The pedestal must come down by about a nanosecond at ss_cold, from the trip stage and the clock phases, before ``convert_corners`` is met again there.

**Trip PMOS for the ss_cold pedestal.** A copy of ``benches/vtc.sp`` that times the internal nodes split the ss_cold pedestal of the drawn core at zero input as follows: CLK to DIS 1.28 ns, DIS to the start of the ramp 0.20 ns, ramp to TRIP at mid-supply 11.30 ns, TRIP to the output inverter 0.53 ns and on to START 0.23 ns. The ramp itself is therefore where the time goes, and the top plate was still 0.12 V below the trip inverter's DC switching point when TRIP crossed mid-supply, because the W=6 L=1 trip PMOS charged TRIP slowly. MPTRIP is now W=14 L=0.65 in two fingers (9.1 um2 of gate against 6). TRIP crosses mid-supply with the top plate at 0.84, 1.12 and 1.41 V at ss_cold, tt and ff_hot (0.73, 0.95 and 1.16 V before), and the zero-input ramp reads 11.51, 5.57 and 2.75 ns (13.54, 7.55 and 4.29 before). ``convert`` on the drawn core reads a latest decision of 28.88, 15.64 and 9.56 ns with no error at ss_cold, tt and ff_hot, and 1.175 mW at tt. ``fullscale`` reads 297.6, 329.5 and 337.9 mVpp, ``vtc`` 0.057, 0.006 and 0.405% deviation, and ``offset`` 5.05 mV over 20 samples (``signoff sim`` on the drawn core, before the clean-clone run).

Attempts that did not land, all on the drawn core at ss_cold unless said otherwise:

- MPTRIP at W=10 L=0.6, the same 6 um2 of gate, took the latest decision to 28.36 ns, but ``offset`` read 6.77 mV over 20 samples. On the old mismatch draws it read 4.50 mV against 4.22 mV, so the larger PMOS share of the trip level costs about 7%. The rest is a new mismatch draw: the two-finger device renumbers every draw after it, and with seeds 21 to 40 the old block reads 5.28 mV and this one 5.94 mV. A 20-sample sigma scatters by about 16%, so the gate area went up to 9.1 um2.
- A narrower trip NMOS (W=0.5 or 0.42 at L=2) lightens the top plate and raises the trip level, and took 0.9 to 1.0 ns off the ramp, but it lowered the VTC gain at ff_hot by 2.6%, and by 7.8% with a W=8 L=0.75 PMOS, which puts the ff_hot full scale over its limit. A W=16 L=0.6 PMOS alone lowered it by 6.1%. The gain at tt and ss_cold did not move. The cause of the fall at ff_hot was not found.
- MPTRIP at W=4 L=1 lengthened the ramp by 0.39 ns, because the lower trip level outweighs the lighter top plate.
- A diode-connected NMOS under MNTRIP held the low level of TRIP a threshold above VSS, and the first output inverter never switched.
- Minimum-length inverters in ``vtc_clock`` saved 0.18 ns of the 1.28 ns from CLK to DIS and cut the gap between the precharge opening and the input switches opening from 0.39 to 0.22 ns, so they were not taken.
- Removing all wiring capacitance of one net at a time (scratch copies of the extracted netlist) bounds what routing can give: TRIP 0.73 ns, OUTB 0.26 ns and TOP 1.10 ns. No routing was redrawn.


**Drawn cells deleted by make.** ``make layout`` writes each block's picture from its GDS, which comes from the block's ``.mag``. Make treated the ``.mag`` files as intermediates of the pictures and deleted them, so a clean build had no layouts for sign-off. They are now marked secondary in the Makefile.

Precharge between conversions
-----------------------------

**Mid-scale cells not precharged at ss_cold.** ``line_reset`` pulls ARM low only once both line ends have fired and the hold-off chain has run, so a late conversion leaves little time before the next sampling edge. At ss_cold, after a conversion of the ramp's most negative input (-208 mV, START latest), ARM fell 2.7 ns before CLK. The nine-unit mid-scale cells precharged through a PMOS of W=0.84 and needed about 10 ns, so their starved nodes started the next conversion low. In a conversion that followed that one, the delay from STOP to the first fast tap read 2172 ps instead of 4058 ps, about 20 LSB short, and ``fullscale`` stopped on "START does not lead at tap 62". In the whole converter the ramp read ``0 0 0 0 0 5 12 20 27 33 40 47 53 60 63 63`` at ss_cold, a zero-input code of 23.25, and the precharge time, and with it the error, depended on the previous sample. The block runs had launched the lines once from the operating point, so they never saw it.

``vernier_steps`` now launches the lines twice on a 25 MHz clock, and ``fullscale``, ``linearity`` and ``model`` read the second launch. The first conversion ends as late as the ramp's most negative input makes it (its launch times come from the same bench's VTC run), so the measured conversion follows the shortest precharge the ramp allows. A third and a fourth launch at tt repeated the second within 0.4 ps at tap 0 and in the mean cell delays, so one conversion reaches the steady state. The first conversion after the operating point differs: the node between the arming and input switches starts near 0.07 V there but at -0.19 V after a conversion, because ARM's falling edge pushes it below VSS while it floats. At arming it then takes more charge from the starved node, and every cell runs about 3% faster than after the operating point.

Three sizings were compared at ss_cold with ``signoff sim`` of ``fullscale`` on copies of the sources outside the repository, each after the late first conversion and after an early one launched 1 ns after CLK falls (zero code / step):

.. list-table::
   :header-rows: 1

   * - Precharge PMOS
     - After a late conversion (2.5 to 2.7 ns of precharge)
     - After an early conversion (15 ns)
   * - mid-scale W=4, slow and fast W=0.84
     - 31.45 / 91.41 ps
     - 31.35 / 91.75 ps
   * - mid-scale W=7.56 (two fingers), slow and fast W=0.84
     - 31.72 / 91.28 ps
     - 31.61 / 91.60 ps
   * - mid-scale W=7.56 (two fingers), slow and fast W=1.68
     - 31.38 / 92.03 ps
     - 31.38 / 92.06 ps

The slow and fast cells also needed more than 2.5 ns at W=0.84, which showed in the step. With W=1.68 in the slow and fast cells and two fingers of 3.78 in the mid-scale cells, every starved node settles with about the same time constant. With the second sampling edge moved 1.27 ns earlier, which halves the precharge time, the zero code moved by 0.04 LSB and the step by 0.14%.

The wider precharge moved the zero code at ff_hot from 33.79 to 34.95, because a precharge PMOS leaves channel charge on its starved node as ARM rises, in proportion to its width, and the mid-scale cells now had 23.5 um more of it than the five fast cells of the START path. Those five cells are now ``delay_cell_lead``, a fast cell with a precharge of W=6.38 in two fingers, so that both paths of the mid-scale pair carry 31.9 um. The zero code then read 31.96, 31.04 and 34.12 at tt, ss_cold and ff_hot (``fullscale`` design runs, before the armed wait of the block runs was cut).

In the clean-clone run of the finished change the whole converter's ramp reads ``0 0 0 3 9 16 21 28 33 40 45 51 57 63 63 63`` at ss_cold (zero-input code 30.80, against 23.25 before), and ``convert`` prints that zero-input code, read off a line fitted to its ramp, for the project's ``convert_zero_code`` row (29 to 35 at every corner). The wider devices add junction capacitance to every cell and gate load to ARM, so the latest decision at ss_cold moved from 28.88 to 29.26 ns and the supply power at tt from 1.175 to 1.196 mW, 0.004 mW inside the specification's 1.2 mW.

The two launches made ``vernier_steps`` the largest share of CI, 22 runs of about 3.6 CPU minutes each in the first clean-clone run. KLU (43% less CPU than the default solver, the same figures to six digits) is in the deck, and the armed wait between the first CLK fall and the first launch, which no figure depends on, is cut to 2 ns, with every later edge moved with it. That kept the precharge time at ss_cold (2.50 ns) and moved the step by at most 0.1% and the zero code by at most 0.03 LSB at the three corners, for about 12% less simulated time. A 25 ps step argument saved about 10% more but moved the step at ss_cold by 0.5%, so it was not taken.

**Stop condition that never fired.** The two-launch ``vernier_steps`` ends its run on a condition that names ``v(mark)``, a node the deck did not save, so ngspice printed "no such node" at every time point and ran on to the end of its 100 ns window. The log filter of the command benches did not catch it, because its pattern ended in Tcl's ``\b``, which is a backspace there and not a word boundary, so no line starting with "Error" ever matched. The deck now saves ``v(mark)``, the filter uses ``\y`` and also counts "no such node", and the tcltests ``spice_run-1.1`` to ``1.6`` hold both. The mended filter, run over every ngspice log of the clean-clone run at commit 0d3220d, found no other error line. At tt the run now ends at the second conversion's last tap and took 127 CPU s on one core, against about 175 s in the clean-clone run before, with every figure it prints the same to the last digit (``ngspice -b`` on a copy of that run's deck).

Precharge sized to each cell
----------------------------

**Power and mismatch DNL of the wide precharge.** The precharge devices of the change above (W=1.68 in every slow and fast cell, 7.56 in the mid-scale cells, 6.38 in the lead cells) hung about 160 um of extra gate on ARM, which falls and rises once a conversion. The ``power`` row judged the macro's supply alone (1.196 mW at tt), and the encoder ran in Icarus, so its power was never added. ``convert`` now maps the encoder onto sky130_fd_sc_hd cells (``scripts/encoder_gates.tcl``), reads the codes through those gates in Icarus, and at tt also runs the same gates on transistors from their own supply, loading T[62:0] (``scripts/encoder_spice.tcl``); the project row ``power_with_encoder`` adds the two mean supply powers over the same 16 conversions. On the sources before the repair it read 1.19592 + 0.01054 = 1.20646 mW against 1.2 mW (``signoff sim ... convert --corner tt``). The DNL under mismatch at tt was then also run over 20 fixed-seed samples from ``make sweeps`` (60 since the tap buffer change below). On the sources before the repair it read 0.762 LSB at worst (sample 17) and a mean of the samples' worst DNL of 0.580 LSB, so this bench's draws did not show a miss of 0.8 LSB; they leave a margin of 0.04 LSB.

A ``vernier_steps`` figure, ``precharge_short_mv``, now prints the largest distance from VDD of any starved node at the sampling edge after the late first conversion, and the project rows ``precharge_settled`` and ``precharge_settled_range`` hold it to 1 mV at the corners and at 1.62 and 1.98 V by -40 and 105 C of each. On the wide devices it read 0.026 mV at ss_cold.

Scratch runs of ``vernier_steps`` on copies of ``fullscale`` run folders outside the repository (the same deck with its VTC launch times, only the cell netlist edited) compared sizings at ss_cold. The power column is the mean supply power of the lines, detectors and bias over the first conversion's whole cycle; the largest distance is the new figure.

.. list-table::
   :header-rows: 1

   * - Sizing (precharge W of fast, slow, mid-scale, lead cells)
     - Largest distance from VDD
     - Step
     - Full scale times 1.8 V/VDD
     - Cycle power
   * - 1.68, 1.68, 7.56, 6.38 (before)
     - 0.03 mV
     - 91.95 ps
     - 331.3 mVpp
     - 1039 uW
   * - 0.42, 0.84, 3.78, 3.19
     - 41.7 mV
     - 92.94 ps
     - 334.8 mVpp
     - 1010 uW
   * - 0.63, 1.26, 5.67, 4.79
     - 3.9 mV (fast cells)
     - 92.91 ps
     - 334.7 mVpp
     - 1023 uW
   * - 0.84, 1.68, 4, 3.54
     - 3.4 mV (mid-scale cells)
     - 93.45 ps
     - 336.7 mVpp
     - 1028 uW
   * - 0.78, 1.26, 5.04, 4.28, arming switch in two fingers
     - 0.50 mV
     - 92.64 ps
     - 333.7 mVpp
     - 1018 uW
   * - 1.26 (two fingers), 1.26 (two fingers), 5.04, 4.28
     - 0.96 mV (slow cells)
     - 91.94 ps
     - 331.2 mVpp
     - 1027 uW
   * - before, arming switch W=2.5 and W=2
     - 2.5 and 113 mV
     - 100.87 and 107.14 ps
     - 363.4 and 386.0 mVpp
     - 991 and 956 uW

A fast cell, with one unit, settles more slowly for its width than a slow cell, because its fixed junction and inverter load weigh more. A narrower arming switch saves ARM load but starves the cell (the step grew 10 to 17%), so it was left at W=4. The first whole run (fast 0.78, slow 1.26, mid 5.04, lead 4.28, arming switch in two fingers, ``signoff run`` outside CI) moved the step by +2.4% at tt and the full scale at ff, -40 C and 1.62 V from 347.3 to 354.3 mVpp, past 352 at a point of ``fullscale_range`` that held before; scratch runs there traced +1.9% of it to the arming switch's two fingers and the rest to the unequal precharge widths, because the charge a precharge device couples onto its starved node as ARM rises adds delay in proportion to its width, and a step is a slow cell less a fast cell. Equal widths in slow and fast cells (1.26 and 1.26 with one arming finger) read 347.4 mVpp there, as before the change. One finger of 1.26 in slow and fast cells read 1.19468 mW in all at tt, and fast cells of 0.84 with slow cells of 1.26 (one finger each) 1.19309 mW (``signoff sim ... convert`` on copies of the sources outside the repository), so two fingers of 0.63, which share the drain, were kept.

The cells now carry 1.26 um in two fingers in the slow and fast cells, 5.04 um in the mid-scale cells and 4.28 um in the lead cells, so that the lead path carries the STOP path's 4 x 5.04 + 1.26 um, and 204 um in all hang on ARM instead of 279. In the ``signoff run`` of these sources outside CI the converter reads 1.18091 + 0.01089 = 1.19180 mW at tt (the macro 0.015 mW lower), the largest distance from VDD 0.956 mV at ss_cold and at most 0.066 mV elsewhere, the zero-input code 31.60, 31.10 and 34.01 at tt, ss_cold and ff_hot, the latest decision 15.70, 29.15 and 9.63 ns, and ``fullscale_range`` misses at the same 8 of 12 points as before, from 255.2 to 587.8 mVpp (257.5 to 585.3 before). The 20 mismatch samples read 0.765 LSB at worst (sample 17, 0.762 before) and a mean of 0.572 LSB (0.580 before); 16 of the 20 miss the 0.5 LSB stretch row (17 before). The worst samples move little, because their widest codes come from other mismatch than the precharge devices'.


Tap buffer against mismatch
---------------------------

**DNL under mismatch within 0.8 LSB by chance.** The 20 samples of ``make sweeps`` read 0.765 LSB at worst after the precharge was sized to each cell, and another set of 20 draws read 0.816 LSB. The record now runs 60 fixed-seed samples (``sweeps/lanetimeadc.sweeps.toml``). On the sources before the repair it read 0.834 LSB at worst (sample 29) and 0.826 LSB in sample 40, so it misses the 0.8 LSB limit. Its mean of the samples' largest DNL was 0.569 LSB, and 45 of the 60 samples missed the 0.5 LSB stretch goal.

Each code width is the step of its own stage (the slow cell less the fast cell) plus the difference between the thresholds of two neighbouring detectors, and each tap time carries its own cell's tap buffer. Taken over all codes of that record, less each sample's mean step, the width spreads by 0.227 LSB (sigma): 0.138 LSB from the slow taps, 0.130 LSB from the fast taps and 0.122 LSB from the detector pairs.

A scratch bench outside the repository split the taps by device. It runs a chain of seven slow and seven fast cells on the two line biases for each device, shifts that device's threshold by the kit's mismatch sigma in the third cell only (a voltage source in series with its gate), and reads every tap against an unshifted chain in the same run (tt, ``ngspice -b`` on the cells of the ``linearity`` run folder). A tap time that moves alone enters two code widths, one with each sign. The buffer NMOS (W=0.42 L=0.15) moved its own tap by 3.8 ps in the slow cell and 3.6 ps in the fast cell, because the kit scales the threshold mismatch of its standard NMOS by a geometry factor that reaches about four at the narrowest width (55 mV sigma), and because this device alone pulls the buffer node down through the tap driver's gates. It gave 5.4 and 5.2 ps of code-width sigma, out of 5.6 and 5.3 ps from all the devices of the two cells. The restoring PMOS came next with 1.2 and 0.9 ps, and every other device gave less than 0.6 ps. The same test on the detector fixture of ``detector_offsets`` gave 3.3 ps per detector, most of it from the reference leg (M3, W=0.5, 2.6 ps), then M2 and M4 (1.3 ps each).

The tap buffer now has an NMOS of W=0.84 and a PMOS of W=0.42, the reverse of before, so its two gates load OUT as before. The PMOS only restores the buffer node while ARM is low. The bench then gives 2.0 and 1.6 ps from the buffer NMOS and 3.1 ps of code-width sigma from both lines, against 7.7 ps. The detector fixtures of ``detector_offsets`` and ``benches/detector.sp`` carry the same buffer.

In the ``signoff run`` of these sources outside CI the 60-sample record reads 0.513 LSB at worst (sample 36), a mean of 0.362 LSB and one sample over 0.5 LSB, and the code width spreads by 0.142 LSB (0.060 and 0.056 LSB from the slow and fast taps, 0.115 LSB from the detector pairs). Sample 29, the worst before, reads 0.458 LSB. The 10 samples of CI read 0.470 LSB at worst (0.748 before), which also meets the 0.5 LSB stretch goal. The converter's power with its encoder rose from 1.1918 to 1.1946 mW at tt, with 1.1837 mW for the macro, and every other row holds at every corner where it held: the zero-input code of ``convert`` reads 31.60, 31.50 and 33.92 at tt, ss_cold and ff_hot, the latest decision 15.69, 29.14 and 9.60 ns, the full scale times 1.8 V/VDD 296.4, 331.4 and 334.5 mVpp, the largest distance of a starved node from VDD 0.953 mV (ss_cold), and ``fullscale_range`` misses at the same 8 of 12 points, from 256.3 to 589.7 mVpp (255.2 to 587.8 before). ``convert`` at 1.62 and 1.98 V by -40 and 105 C of each corner (``signoff sim`` outside CI, ``doc/crossings.rst``) fails at the same three points as before. The largest move there is ff at -40 C and 1.98 V, whose zero-input code went from 32.8 to 34.2, still inside 29 to 35; its operating point was reached by dynamic gmin stepping (the earlier runs there were not checked for this).

The reference leg of the detector was not changed. Two scratch sizings at the same W/L (W=1 L=0.3 and W=1.5 L=0.45) moved the nominal threshold so far that 47 of the 63 fixtures of ``detector_offsets`` printed a failed offset, so the detector would need its own redesign and a new check of its decision time at ss_cold. The 60-sample record shows that the lines alone leave enough margin, and at finer steps its ten widest samples read 0.529 LSB at worst (``doc/sweeps.rst``, step sizes).


Open
----

**Operating point at ff, -40 C and 1.62 V.** After the precharge change the whole converter's direct operating point, and then dynamic gmin stepping, failed at this crossing, and true gmin stepping gave a point from which the bias drifts for more than 125 ns (VBN from 1.155 to 0.866 V, the line biases from 0.68 to 0.99 V), so the first samples of ``convert`` read high. Nodesets on VBN and both line biases, ``itl1=500`` and source stepping in place of gmin stepping all gave the same point. The cause was not found. The sources before the change reached a settled point there by dynamic gmin stepping.

**Full scale across corners.** The normalized full scale reads 305, 337 and 335 mVpp at tt, ss_cold and ff_hot (``fullscale``, schematic), so the two extremes sit about 10% above tt. It does not come from the line bias, whose diode current over the master current reads 1.672, 1.672 and 1.686 at the three corners in an operating point of ``line_bias`` alone. The likely cause, not yet separated by a run, is the restoring inverter, whose delay after the starved node crosses mid-supply depends on the ramp rate, so it adds a little to a slow cell that does not scale with the MIM count. The full scale was centred between the corners with the fixed share of ``line_bias`` (MPF), and each extreme keeps about 4% of margin to its limit.

**Line current under mismatch.** Each line's current comes from a diode at the density of the starving sources (W = 0.43, L = 1) and a master mirror of one bias_core unit, so a line's current sigma is a few percent. Because the step is twice the slow line's share less the fast line's, such an error moves full scale but adds no DNL. ``linearity`` read a full scale from 293 to 335 mV over its 10 mismatch samples at tt, against 305 mV nominal (``signoff run``, before the line launch was shortened).

**Full scale against supply at one process and temperature.** The design bench ``benches/cells.sp`` (a fast and a slow chain of seven cells on one line bias, read against the VTC at plus and minus 100 mV, outside CI) gives a full scale times 1.8 V/VDD of 397, 314 and 269 mVpp at tt and 27 C for 1.62, 1.8 and 1.98 V (``signoff sim`` on a configuration outside the repository with ``--at vdd=1.62,1.98``). The full scale should grow with VDD, so these should match. The starved node's slope at a fixed fraction of the supply rises by about 50% from 1.62 to 1.98 V, while the master current rises by about 11% (9.51 to 10.59 uA, the beta multiplier has no cascode) and the line bias diode by 8%. In a slow cell at mid-ramp the arming switch drops 0.35 V and the starving source has only 0.30 V across it at 1.62 V (0.50 V at 1.98 V), so the starving source works in triode and the switches, whose gates sit at VDD, set much of the current. At the three corners this supply dependence is partly offset by process and temperature, which is why the ``fullscale`` row is met there. The crossings of the specification's ranges (ff at 105 C and 1.62 V in particular) are expected to miss. A scratch chain outside the project with the arming switch moved to the foot (W = 8, full supply on its gate) cut the rise of the step over VDD from 1.62 to 1.98 V from the ideal by about half (step over VDD 34.2, 28.7 and 26.2 ps/V against 34.8, 26.9 and 22.6), but widened the spread between the corners (321, 357 and 289 mVpp estimated), and a wider starving source made both worse. The rest follows the restoring inverter, which trips with the starved node at 0.23 to 0.29 of VDD, well past mid-supply, because its delay after the mid-supply crossing (77, 62 and 54 ps at 1.62, 1.8 and 1.98 V) is as long as a fast cell's ramp. The cell needs a restoring stage that trips near a fixed fraction of VDD within a small part of the ramp.

A second attempt changed one thing at a time in copies of the cell and line bias netlists and read ``benches/cells.sp`` at tt for 1.62, 1.8 and 1.98 V (``signoff sim ... --at vdd=1.62,1.8,1.98``, schematic). The full scale times 1.8 V/VDD should read the same at all three supplies.

.. list-table::
   :header-rows: 1

   * - Change
     - 1.62 V (mVpp)
     - 1.8 V (mVpp)
     - 1.98 V (mVpp)
     - Step at 1.62 / 1.98 V (ps)
   * - none
     - 397.4
     - 314.4
     - 269.0
     - 59.3 / 46.4
   * - starving source W=24 with the line diode doubled (same current, lower overdrive)
     - 338.2
     - 262.8
     - 218.5
     - 50.5 / 37.7
   * - arming and input switches W=8
     - 347.6
     - 290.5
     - 261.5
     - 51.9 / 45.1
   * - arming and input switches W=16
     - 347.3
     - 296.9
     - 269.1
     - 51.8 / 46.4
   * - restoring inverter PMOS W=6
     - 372.5
     - 293.7
     - 250.0
     - 55.6 / 43.1
   * - switches W=8 and restoring PMOS W=6
     - 329.4
     - 274.2
     - 245.3
     - 49.2 / 42.3
   * - TUNE at VDD/2 instead of 0.9 V
     - 398.7
     - 314.4
     - 267.1
     - 59.5 / 46.1

Wider switches take out about a third of the slope and nothing else comes close. The step should rise by about 16% from 1.62 to 1.98 V (the supply ratio less the 5% rise of the master current), and at best it falls by 10%. The remaining slope is in the cell's timing itself.

**Charge drawn into the starving stack.** ``benches/cells.sp`` now also integrates, for the third fast and the third slow cell of the +100 mV conversion, the current of each stack device from 50 ps before the input edge to the output edge. The charge that passes the input switch beyond what the starving source sinks fills the stack's internal nodes, and it is drawn from the starved node. Against the charge that leaves the starved node in that window (``signoff sim`` on a configuration outside the repository, schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Starved-node charge, fast / slow cell (fC)
     - Internal-node share, fast / slow cell
     - Precharge current's share
   * - tt
     - 36.6 / 60.5
     - 28.8% / 19.8%
     - below 0.001%
   * - ss_cold
     - 41.5 / 71.5
     - 13.3% / 9.4%
     - below 0.001%
   * - ff_hot
     - 34.6 / 54.6
     - 39.4% / 27.7%
     - 0.019% / 0.015%

The plan allows 1%. Between edges the starving source (W=12 L=1) sits with its drain at 0 V, deep in triode, and at the input edge its drain rises to its running voltage, so the channel charge of a 12 um2 gate moves onto the starved node. That charge follows the source's overdrive, not the MIM or VDD, which explains much of the corner and supply spread of the step. The line reset is clean: the precharge device passes almost nothing during a discharge.

A scratch copy with the starving source at W=6 L=0.5 (same W/L, a quarter of the gate area) cut the internal-node share to 4.7%, 0.4% and 7.4% at tt, ss_cold and ff_hot, and the supply spread at tt to 445.5 and 330.0 mVpp at 1.62 and 1.98 V (1.35 to 1, against 1.48), but the cells ran 19% slower at tt and the corners read 368, 417 and 416 mVpp, so the full scale would need recentring. A cell whose starving source stays saturated between edges, or whose internal node is held at its running voltage, is the next design step.

Two more scratch runs on the same bench at tt separate the source from the restoring stage. With the starving source replaced by an ideal saturated 380 uA sink, the step read 58.25, 58.55 and 60.8 ps at 1.62, 1.8 and 1.98 V, so even a perfect current gives an effective swing of about 1.1 V at every supply instead of a fixed fraction of VDD: the restoring inverter's output crosses mid-supply when the starved node is near VDD less a constant, as a PMOS threshold would set it. A regenerative pull-down on the starved node (an NMOS gated by OUT, in series with one gated by ARM so that the precharge is not fought) left the full scale at 403, 318 and 273 mVpp. A restoring stage whose switching point is a fixed fraction of VDD for a ramp input, together with a starving source that stays saturated between edges, is what the next cell needs.

The same bench reads 314, 338 and 367 mVpp at tt, ss_cold and ff_hot, where ``fullscale`` reads 305, 337 and 335 mVpp. The chain measures cells 1 to 5 on a line bias with 16 cells, and ``fullscale`` the mean over 62 cells of full lines, so at ff_hot the step changes along a full line, which also shows in the INL of 0.88 LSB there.

**Offset margin.** The offset sigma is 5.98 mV against 6 mV over 20 samples on the schematic. The trip stage could not be given more area without slowing the ramp (see the note on the offset of the VTC trip stage), and extraction will add top-plate capacitance, so the row is likely to miss once the VTC core is drawn unless the trip stage changes.

**Detector latches at the operating point.** In the first cut, in a deck without the idle nodesets, every detector's set-reset latch sat at its metastable point at ``.op`` (Q = QB = 0.79 V) and the 63 latches drew about 1.1 mA until the first clock. Power is therefore taken from the transient, over settled conversions, never from the operating point.
