Design review
=============

The BAMRES plan was reviewed before any design work by reviewers who had no part in it, and who were given only the requirements and the plan. Each finding below is a failing case that a reviewer worked through, the fix that the plan took, and the test or run that covers it. Where the part that carries the test is not built yet, the row names that part, and the part stands as a ``plan:`` row in ``signoff/pending`` until it is built. A later change to the architecture gets the same review, and its findings are added here.

Findings of the first review
----------------------------

These are the findings of "Design review of the BAMRES plan", in the project's words.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The kit's ngspice models leave ``res_xhigh_po`` flat over temperature (1.474969, 1.474974 and 1.474936 MΩ at −40, 27 and 125 °C for a 0.35 × 200 µm strip), against ratios of 1.178 and 0.784 from the card's tc1 and tc2. With the 27 °C trim code held, f0 moves −15.1 % and +27.6 %.
     - blocker
     - Every bench that runs over temperature scales the body length of each poly resistor by tc1 and tc2 read from the kit's model file. The trim search runs once at 27 °C and the code is held. R2 is partly ``res_iso_pw`` so that R_P·R2 drifts little.
     - ``benches/tempco.py`` with ``test_corrected_strip_follows_card`` of ``benches/tests/test_tempco.py``, one strip at −40, 27 and 125 °C against the card's 1.178 and 0.784 within 1 % (see B1). The sizing study chose no ``res_iso_pw`` part in R2 and holds f0 within −7.1 % and +10.7 % with the 27 °C code. The rows ``lf_q`` and ``lf_f0`` (``plan:block:loopfilter``) will run with the held code.
   * - R2
     - With the input pair biased by the ``vx`` common mode, I_D(V_GS) sets the current and R_bias has no effect, so ``gm_trim`` moves nothing. Gm is +27 % at ff and sf −40 °C and −22 % at ss 125 °C, and Q reaches −3.7 at ff −40 °C.
     - blocker
     - The constant-gm reference sets the pair's current, through a replica loop or a tail source below the tail resistor, so that Gm ∝ 1/R_bias.
     - Results ``gm_code0``, ``gm_code8``, ``gm_code15``, ``gm_monotonic`` and ``gmr`` of the ``ota`` datasheet (``cace/ota.yaml``), at every corner and temperature in the run named in the README: Gm rises with the code everywhere and Gm·R_bias stays within −2.7 % and +1.5 % of tt 27 °C. The row ``lf_q`` covers the loop, which is not built yet.
   * - R3
     - A full transistor-level record takes 22 to 53 minutes at one corner, and its 8,192 samples leave only 8 bins in the band, with SNDR scattering by 1.7 to 2.3 dB over seeds.
     - blocker
     - DR, peak SNDR and HD3 come from the behavioural loop on 65,536 samples. The transistor-level record is a short form of about 1,000 periods at tt, ss_hot and ff_cold, judged by the vy error and the PSD gap. A long record runs outside CI.
     - Not built yet. The rows ``tran_vy_error`` and ``tran_psd_gap`` (``plan:block:ctdsm``), and a unit test of the behavioural loop (``plan:study:behavioural_loop``) that rejects a record with fewer than 64 bins in band. ``.ci/run`` prints the time of each step now.
   * - R4
     - A magnitude fit gives the same normalised \|H_DAC\| at Gm = 10 µS (Q = +1.02) and 17.86 µS (Q = −1.02, unstable), so an unstable filter passes, and a peak-based Q voids the run for the C3 fault.
     - major
     - f0 and Q come from a least-squares fit of the complex H_DAC with a signed 1/(ω0 Q), and the trim search steps Gm down whenever Q < 0.
     - Not built yet. The ``loopfilter`` bench (``plan:block:loopfilter``) carries fit tests on Q = +1.02, −1.02 and 0.167 within 1 %, and the fault ``c3_cross`` (``plan:fault:c3_cross``) must fail on its printed Q.
   * - R5
     - The first noise bin of a 65,536-point FFT with a Hann window is 937.5 Hz, and 55.7 % of the 1/f power from 20 Hz to 20 kHz lies below it, so a total of 79.9 dB reads as 83.2 dB.
     - major
     - Every SNR, SNDR and DR figure adds the in-band integral of ``.noise`` from 20 Hz to the first bin used.
     - Not built yet. The behavioural loop (``plan:study:behavioural_loop``) carries a test with a synthetic 1/f source at 80.0 dB, which must read 80.0 ± 0.5 dB and move by 3 dB when its power is halved.
   * - R6
     - A ring check that merges tap and li1 passes a 20 × 20 µm p-tap ring with a 1 µm cut in tap under continuous li1, and a deep n-well ring cut in n-well only. LVS sees one net and DRC has nothing to flag.
     - major
     - The ring check tests the defining layer alone, tap diffusion with its implant, or n-well overlapping the deep n-well edge all round. Metal never counts.
     - ``checks/ring_closure.py``, run by ``make check-rings``, and the planted faults ``ring_gap_full``, ``ring_gap_diffusion`` and ``ring_gap_nwell`` of ``signoff/bamres.toml``, each of which must make it say OPEN.
   * - R7
     - A Verilog-A comparator that follows tanh(vy) for the whole clock-high phase closes an analog loop, which settles at analog DAC levels (median 0.354) and gives 130 to 151 dB SQNDR against 114.4 dB.
     - major
     - Two continuous latches in master-slave order, of which only the second drives the DAC.
     - Not built yet. The Verilog-A model (``plan:view:veriloga``) carries a noise-free run at −6 dBFS in which every DAC level lies within 5 % of ±1 and SQNDR within 2 dB of the behavioural loop.
   * - R8
     - The kit spreads ``res_xhigh_po`` by ±15 % and MIM by +15.7/−14.3 %, so untrimmed f0 spans 0.633 to 1.717 of nominal. A 30 pF bank against 25.7 pF nominal leaves f0 at +17.5 % at ff with low R and C.
     - major
     - The sizing study derives the span of the C bank from the kit's corner parameters and the residual temperature drift, and sizes the bank for it, with ``r2_trim`` in the search where that saves area.
     - Not built yet. The sizing study (``plan:study:sizing``) carries a test that derives the span from the kit's parameters and fails on a shorter bank. The row ``lf_f0`` covers ss_hot and ff_cold.
   * - R9
     - A 48-run trim search took 14.3 s (82.9 s with 50 µm resistor strips), so 55 to 135 searches take 10 to 93 minutes on 2 cores against 6 planned.
     - major
     - f0 and Q are searched by bisection with at most 12 ``.ac`` runs each, the Monte Carlo rows run at tt and 27 °C, and large resistors are a few long instances.
     - Not built yet. The ``loopfilter`` bench (``plan:block:loopfilter``) carries a test that fails when a search uses more than 12 ``.ac`` runs. ``.ci/run`` prints the time of each step now.
   * - R10
     - capm.2a, capm.11 and capm.3 put units of different capacitors 1.48 µm apart, so 30 pF in 5 µm units with a dummy ring needs 28,400 µm² (1.06 fF/µm²), not 18,000 µm².
     - minor
     - MIM is budgeted at 1.1 fF/µm², C1 stays floating, and units that share a bottom plate sit side by side.
     - ``mim_array`` shares plates along runs (unit test ``centroid-12`` checks the 0.84 µm gaps). From ``make layouts`` of this release, ``mim_c1`` reaches 1.51 fF/µm² (21.1 pF in 13,992 µm²) and ``mim_c3`` 1.14 fF/µm² (3.40 pF in 2,990 µm²). The test against the budget line belongs to the sizing study (``plan:study:sizing``).
   * - R11
     - Series ``trrandom`` sources stopped the transient with "Timestep too small" where a step met a clock edge, and ``trnoise`` does not repeat with the seed.
     - minor
     - Noise enters as current sources at the nodes, with steps offset from the clock edges, and the 1/f part is ``trrandom`` shaped by an RC ladder.
     - Not built yet. The noise sources (``plan:study:noise_sources``) are covered by the row ``noise_sizing`` and by a test that runs the noise deck twice and requires identical figures.

Cases of the second review
--------------------------

A second reading of the plan and the specification, without simulation, raised these cases. Both hold for the plan as written, and both concern parts that are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - No binding row sees circuit distortion. ``peak_sndr`` comes from a linear filter with an ideal DAC, ``tran_vy_error`` allows 20 %, ``tran_psd_gap`` starts above the band, and the long record gates nothing. ``vx`` moves about 10 mV per clock against an input pair whose I/gm is about 60 mV, so an HD3 near −60 dBc at full scale cannot be ruled out, and SNDR would then fall below 74 dB while every binding row passes.
     - major
     - The ``modulator`` bench puts the OTA's large-signal curve (a DC sweep of the extracted OTA) and the DAC's edge errors (a transient of the extracted DAC into R_DAC), both at the row's corner, into the behavioural loop before any figure is computed.
     - Not built yet. The ``modulator`` bench and the behavioural loop (``plan:study:behavioural_loop``, whose pending row names this rule) carry it, with the rows ``peak_sndr`` and ``dr``.
   * - S2
     - The SR latch drives the DAC directly, so the StrongARM delay τ·ln(1/\|vy\|) moves every DAC edge. One period moves ``vy`` by about 4 mV, so many decisions start from a millivolt or less and the delay spreads by about τ rms. For τ = 100 ps at a slow corner, each transition carries 2 × 100 ps / 48.8 ns = 0.4 % of a period's charge, which, white over OSR 512 with transitions in half the periods, limits SNR to about 75 dB at full scale against the 80 dB DR row. The behavioural loop uses ideal edges and would not see it.
     - major
     - Flip-flops retime the decision between the SR latch and the DAC, clocked by ``clockgen`` a fixed few nanoseconds after the comparator, one flip-flop of the same cell for each DAC side (see C1). That delay enters H_DAC and the behavioural loop as excess loop delay.
     - The ``comparator`` datasheet (``cace/comparator.yaml``) measures the decision delay from 10 mV down to 1 µV, fits τ and holds the delay at the smallest input that the DR row needs resolved (0.67 nV) to 3.4 ns at every corner, which leaves the planned retiming edge 4.0 ns after the clock edge the flip-flop's set-up time. The ``dac`` and ``clockgen`` blocks (``plan:block:dac``, ``plan:block:clockgen``, whose pending rows name this rule) carry the retiming itself, with the row ``dr``.

Review of the changes
---------------------

The fixes of S1 and S2 change the architecture, and so does the MIM array as it was built. These changes went to one reviewer who had no part in them, with only the requirements and a description of the changes:

- The ``modulator`` bench puts the OTA's large-signal curve and the DAC's edge errors into the behavioural loop (S1).
- A flip-flop retimes the decision before the DAC, and its fixed delay enters H_DAC (S2).
- ``mim_array`` shares bottom plates along runs of a row, connects the first capacitor of a row in the channel above and the second in the channel below (at most two in a row), contacts each top plate along a band 0.8 µm wide, places 2 µm dummy units on one ring-shaped plate tied to the port ``dum``, keeps 0.67 µm from its outline, and checks each centroid against the array centre. C1 is built as two anti-parallel halves.

The review worked its cases in ngspice 45 and a behavioural model of the half circuit of its own, and from the kit's files. It found the two faults below and found the rest of the changes sound.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - One ``sky130_fd_sc_hd__dfxbp_1`` drives the two DAC sides from Q and Q_N, each through an ``inv_1`` into 200 kΩ. Q_N comes one inverter after Q inside the cell, so the charge-equivalent delay of the differential DAC current differs between up and down transitions by 15.0 ps at tt 27 °C and 18.8 ps at ss −40 °C (ngspice transients in the review). In the review's loop model a 19 ps difference gives HD2 of −77.5 dBc at −2 dBFS, which would take a design that the bench shows at 74.0 dB peak SNDR to 72.4 dB. An edge transient of the DAC alone would not see it.
     - major
     - Each DAC side gets its own flip-flop of the same cell, fed from the two outputs of the SR latch. The review's transient of two ``dfxbp_1`` cells gave a difference of 0.0 ps at tt 27 °C, ss −40 °C and ss 125 °C. The edge transient of the ``modulator`` bench starts at the clock pin of the flip-flops, so that the retiming path is part of it.
     - Not built yet. The ``dac`` and ``clockgen`` blocks (``plan:block:dac``, ``plan:block:clockgen``, whose pending rows name this rule) carry it, with the edge transient of the ``modulator`` bench (``plan:study:behavioural_loop``) and the rows ``dr`` and ``peak_sndr``.
   * - C2
     - The centroid rule as first built allowed each centroid up to one unit pitch from the array centre, so arrays that are not common centroid passed: AB/AB of 5 µm units (centroid 3.24 µm off), AA/BB (3.52 µm), and a C3 array AAAA/BBBB of 14.43 µm units (8.23 µm).
     - minor
     - Fixed. The centroids must lie on the centre within a tolerance of 0.01 unit pitch, which a symmetric pattern meets exactly. The key ``tolerance`` may raise it to one pitch at most, only for a cell whose unit counts make a common centroid impossible.
     - Unit tests ``centroid-13`` (AB/AB, AA/BB, AAAA/BBBB and ABAB/ABAB rejected, ABBA/BAAB accepted), ``centroid-4`` (a centroid at the tolerance passes and one just past fails, at 0.01 and at 1 pitch) and ``centroid-14`` (a tolerance above one pitch is refused).

Findings of the project's own runs
----------------------------------

These cases came up in ngspice runs of the project's own tests and benches and in reading the kit's cards. They are not the findings of a review. P1 to P3 came up while the resistor array, the trim banks and the resistor temperature correction were built, and each concerns a later part of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The combined library gives ``res_iso_pw`` two pw2dn diodes whose series resistance is 0.9 nΩ divided by their area. ngspice 45 then loses the small currents at the resistor's nodes: a divider of 100 kΩ of ``res_iso_pw`` and 100 kΩ of ``res_xhigh_po`` between 1.0 V and 0.8 V, with the deep n-well at 1.8 V, solves to 0.428 V against 0.899 V from the cards, and a lone pw2dn diode of 93 µm² on a 100 kΩ divider pulls its midpoint from 0.900 V to 0.590 V. No bench on the combined library can therefore rest on the ``res_iso_pw`` part of R2 that the fix of R1 plans.
     - major
     - None yet. The layout primitive draws ``res_iso_pw`` and it is signed off in DRC, LVS and extraction. The sizing study must weigh R2 without a ``res_iso_pw`` part, or a correction applied by the benches as R1 applies the temperature terms.
     - Unit test ``resistor-iso-combined``, listed as ``miss:resistor-iso-combined`` in ``signoff/pending``. Unit test ``resistor-8`` checks the values that ``res_array`` gives this device against the kit's ngspice library, which has no such diodes.
   * - P2
     - A transmission gate of 0.42 µm by 0.15 µm reads 31 kΩ at 0.9 V, where ``vx`` and ``vy`` sit, and its resistance moves by about 0.6 % for each millivolt there. A series trim bank of C1 with such a gate for each 1.05 pF unit would have a time constant of 33 ns against a clock period of 48.8 ns.
     - minor
     - ``cap_trim`` gives each bit as many switch slices as it has units, so the time constant does not depend on the code, and the library's series bank ``cap_trim_series`` uses gates 4 µm wide, which read 1.99 kΩ at 0.9 V, or 2.08 ns with a unit of 1.05 pF. The sizing study then dropped the C trim banks from the loop filter and trims f0 with the R2 chain (see "Review of the sizing change"), so no switch sits in series with a filter capacitor.
     - Unit test ``trim-6``, which measures the gate at 0.9 V and matches every code of ``res_trim_small`` within 2 %, and ``trim-18``, which measures the 4 µm gate and requires a unit of C1 to settle within a twentieth of the clock period. The loop filter's ``.ac`` and the MNA model on extracted values (rows ``model_f0_gap`` and ``model_q_gap``) will carry the switch resistance.
   * - P3
     - ``benches/tempco.py`` corrects a ``res_xhigh_po`` strip by scaling its body length. The card's poly-to-substrate capacitance (which goes with l + 2.08 µm), its mismatch sigma and its voltage coefficient follow l too, so at 125 °C the corrected strip also carries about 22 % less capacitance to the substrate, and at −40 °C about 17 % more, although the real capacitance does not move with temperature. DC figures are not affected. The R2 chain carries about 169 fF of such capacitance at the nominal code.
     - minor
     - None yet. The correction says so in its code. The ``loopfilter`` bench must either correct the capacitance back or show that the shift of f0 and Q it causes is small against the limits.
     - Nothing yet. The ``loopfilter`` bench (``plan:block:loopfilter``) will carry it.
   * - P4
     - Extracted comparator: wiring set 7.6 ns at v_min and 3.5 fC kick at tt 27 °C.
     - major
     - Shorter input pair, stronger tail and latch, inputs coupled alike.
     - Bench ``comparator`` of ``signoff``, datasheet on the extracted netlist.
   * - P5
     - The README gave a trim bank's capacitance as code times unit, but each extracted bank adds a fixed part, present at code 0.
     - minor
     - The README gives drawn values and points to the extraction.
     - Nothing, because no block uses the bank.


Review of the sizing change
---------------------------

The sizing study (``doc/sizing.md``, written by ``make sizing``) changes the architecture: R_IN, R_DAC and R_bias are drawn in ``res_high_po`` and R2 in ``res_xhigh_po`` alone, with no ``res_iso_pw`` part; the C trim banks and the port ``c_trim[3:0]`` leave the loop filter, whose f0 is trimmed by the R2 chain (``r2_trim[4:0]``) and its Q by ``gm_trim[3:0]``; and the filter takes the values of the study. A description of the change went to one reviewer who had no part in it, with only the requirements. The review worked its cases in ngspice 45 on the kit's combined library (an ``.ac`` run of the single-ended filter, a ``.noise`` run of the input device, the output resistance of an uncascoded pair) and in a time-domain loop model of its own. It found the four faults below and found the rest of the change sound. The study was changed for each, and the figures of ``doc/sizing.md`` are those of the run after the changes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The change puts R2 at 20 MΩ from each OTA output to the common mode, but the OTA's own output resistance lies across it. An input pair of ``nfet_01v8`` 40/4 µm at 0.48 µA without a cascode reads about 34 MΩ on each side in the review's run, which takes the effective R2 well below its drawn value and f0 up by about 24 %, past the top of the R2 trim span, so no code would bring f0 back.
     - blocker
     - The study now requires an output resistance of at least 1 GΩ on each side, which needs a cascoded input pair, and puts 2 × 1 GΩ across R2 in its model: R2 is drawn at 40.8 MΩ for the model's 40 MΩ. The requirement is written into the study's table "For the blocks" for the OTA.
     - Test ``test_drawn_r2_with_the_ota_outputs_across_it_gives_the_model_r2`` of the sizing suite (hand calculation of the drawn value, and R2 at 2 R_OUT refused). Results ``rout_rest`` and ``rout`` of the ``ota`` datasheet measure the OTA: 1,059 to 2,210 MΩ a side about rest and at least 647 MΩ over ±200 mV a side in the run named in the README, so the study's 1 GΩ holds at rest at every condition and falls to 647 MΩ with 200 mV of swing a side.
   * - F2
     - With the C trim banks gone from the loop filter, the planted fault of the requirements' fault table that opens the most significant bit of the C trim bank has no bank in the modulator to act on.
     - major
     - The fault stays on the C trim bank that the layout library builds: the library cell ``cap_trim_series`` (a series bank of 4 µm gates and units of 6.4 µm), signed off in DRC, LVS and extraction, and the fault's patch opens its most significant bit in the layout script of ``cap_trim``. The study gives the cost of a common C bank in place of the R2 chain (about 4,000 µm² of MIM before its switches, against 3,319 µm² for the part of ``res_r2`` above its nominal value), so that the choice can be revisited.
     - Fault ``trim_msb_open`` in ``signoff/bamres.toml``, which ``signoff`` runs on every design and which fails ``lvs:cap_trim_series``; unit tests ``trim-2``, ``trim-3``, ``trim-18`` and ``trim-22`` on ``cap_trim_series``.
   * - F3
     - The change counted one input device's noise and took the loads as 50 % more. The review's ``.noise`` run of ``nfet_01v8`` 40/4 µm gave 1.63e-10 V² in the band for one device, against about 7.9e-11 V² in the study for the same gate area, so the OTA's share could be about twice the study's.
     - minor
     - The study now takes both input devices with their sources 0.35 V above the substrate, the thermal noise of the tail resistor, and both ``pfet_01v8`` loads of 4 by 16 µm from their own ``.noise`` runs referred to the input through their gm over the per-side Gm, each at the current of −40, 27 and 125 °C. The OTA's share rose to 1.23e-9 V² at 27 °C and the worst DR estimate fell from 89.3 dB to 87.6 dB at 125 °C. The review's per-device figure and the study's still differ, and neither comes from the OTA as it will be drawn; the OTA's noise bench settles it.
     - Tests ``test_ota_noise_counts_both_devices_and_refers_the_loads`` (the sum against its parts) and ``test_input_device_thermal_floor_against_weak_inversion`` (the device's density far above the flicker corner against 4kT·(n/2)/gm, within a power ratio of 1 to 2.5; 1.79 in the last run). Parameter ``noise`` of the ``ota`` datasheet measures the OTA's own noise.
   * - F4
     - The swings were taken from the ideal loop with no excess loop delay, but the retimed DAC acts a fixed delay after the comparator's edge. In the review's model vx grows with the delay, and the budget of 20 mV for vx at −6 dBFS rests on that swing.
     - minor
     - The study's loop now acts 5 ns after each decision in the swings and the quantisation noise, and it prints vx and vy at 0 ns, 5 ns and half a clock period: vx peak 11.3, 13.2 and 24.2 mV at −6 dBFS. The delay of the flip-flops must stay near 5 ns for the budget to hold; half a period would break it.
     - The table "Excess loop delay" of ``doc/sizing.md``, which ``test_committed_files_equal_what_make_sizing_writes`` keeps equal to the run. The delay of the built retiming path is measured by the edge transient of the ``modulator`` bench, not built yet (``plan:study:behavioural_loop``).

Findings of the review of the block work orders
-----------------------------------------------

These are the findings B1 to B5 of "Design review of the BAMRES plan", section "Review of the block work orders", in the project's words. B1 concerns the resistor temperature correction, which the bias block brought in. B2 to B5 concern the comparator, the DAC and the clock generator. The comparator is built, and where the DAC or the clock generator carries the rest of a finding, the row names that part.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - In the kit's ``libs.tech/ngspice`` library ngspice applies tc1 = −1.47e-3 to ``res_xhigh_po`` itself, so a bench that also scales the body length would count the drift twice (1.233 at −40 °C against the card's 1.110). In ``libs.tech/combined``, which ``signoff`` and the kit's xschem set-up load, the same strip reads flat, and the card's tc1 is −1.47e-3 − 5e-7·rs, so the correction is needed there and only there.
     - major (refined)
     - ``benches/tempco.py`` reads tc1, tc2 and tnom from the combined library's card, evaluates tc1 at the corner's sheet resistance, and scales only the body length of each ``res_xhigh_po`` instance against tnom. It refuses a netlist that loads ``libs.tech/ngspice`` or that it has corrected already. ``res_high_po`` and ``res_iso_pw``, which follow temperature in the combined library, are left alone. The sizing report shows f0 and Q under both libraries.
     - Tests ``test_combined_library_reads_flat`` (the model in use must read flat before anything is corrected), ``test_corrected_strip_follows_card`` (a 0.35 × 200 µm strip through the correction and ngspice ``.op``: 1.1777 and 0.7839 against 1.1778 and 0.7839 from the card at typical rs, and the high-rs corner), ``test_netlist_refused`` and ``test_damaged_kit`` of ``benches/tests/test_tempco.py``. The ``bias`` datasheet runs its temperatures through the correction.
   * - B2
     - Where the comparator is still regenerating at the retiming edge, both flip-flops can capture the same value, so the differential DAC output is zero while ``dout`` reads ±1, an error that bypasses the noise shaping. In the review's loop model \|vy\| < 10 µV in 2.1e-3 of the periods, and DR ≥ 80 dB allows about 2.6e-6, which needs resolution down to about 5 nV.
     - major
     - The resolution target comes from the DR row. A bench sweeps the comparator's input down to 1 nV at the slowest corner and counts the cycles whose flip-flop outputs are not complementary.
     - Parameter ``decision`` of the ``comparator`` datasheet derives the smallest input to resolve from the DR row with 10 dB of margin and the sizing study's ``vy`` (0.67 nV) and holds the delay there to 3.4 ns at tt, ss and ff and −40, 27 and 125 °C. The bench finds the trip point to about 1 µV, so the delays at 10 nV, 1 nV and 0.67 nV follow from the time constant fitted at 1 mV, 100 µV and 10 µV about it. The count of cycles whose flip-flop outputs are not complementary, down to 1 nV at the slowest corner, belongs to the ``dac`` and ``clockgen`` blocks (``plan:block:dac``, ``plan:block:clockgen``).
   * - B3
     - The comparator's kickback lands on ``vy`` and acts on the next decision, and only about 40 % of it reaches ``vx`` through C3. In the review's loop model ±2 fC per side changed SQNR by less than the scatter between runs, while +10 fC cost 33 dB at −60 dBFS and −10 fC cost 13 dB at −40 dBFS, so a limit derived through ``vx`` alone is wrong.
     - major
     - A provisional limit of 2 fC of differential kick per decision, measured at 10 µV and 10 mV of input, and a final check in the behavioural loop with the measured kick injected on ``vy`` in both signs, at most 0.5 dB loss of noise floor.
     - Parameter ``decision`` of the ``comparator`` datasheet: the charge that the input sources deliver while the clock is high, common and differential, at 10 mV and 10 µV, with the differential part held to 2 fC at every corner and temperature. The behavioural loop (``plan:study:behavioural_loop``) will inject the measured kick.
   * - B4
     - A ``dout`` buffer on one retiming flip-flop only shifts that flip-flop's edges by 15.2/10.9 ps at tt and 22.0/13.0 ps at ss −40 °C (the kit's ``dfxtp_1`` tables), an up/down asymmetry of 2.2 to 4.5 ps against a limit of 2 ps.
     - minor
     - The other flip-flop gets an identical buffer with an equal dummy load.
     - Not built yet: the ``dac`` block (``plan:block:dac``) and the edge transient of the ``modulator`` bench.
   * - B5
     - ngspice adds no device noise in a transient, so an erf fit of the comparator's decisions returns the rms of the ``trrandom`` sources placed in the bench, and the latch's own devices never enter it. The figure cannot fail.
     - minor
     - The sources are sized from a stated estimate (kT/C of the integration nodes and the input pair's noise over the integration time), the erf result is checked against that estimate within a factor of 2, and the figure is reported as an estimate.
     - Parameters ``noise_tt``, ``noise_ss_hot`` and ``noise_ff_cold`` of the ``comparator`` datasheet. The bench takes the capacitance of the integration node from an ``.ac`` and the integration gain and time from a noiseless decision, sizes its sources from them, and requires the erf fit within 0.5 to 2 of the hand figure kT/C_p·(4/A + 2/A²).

Review of the OTA change
------------------------

The OTA as built changes the plan in four ways. The pair's tail node is held by a replica loop, whose replica sees the input common mode through two resistors of 5 MΩ from the OTA's inputs, so the inputs load ``vx``. The NMOS cascode gate follows the tail node instead of a fixed voltage. The CMFB is a two-pair sense with a diode-connected control and a controlled part of each load beside a fixed part, instead of an active mirror with Rcomp and Ccomp, because the OTA's output resistance of about 1 GΩ already gives the common-mode loop more than 60 dB of gain and an active mirror would have needed several pF of Ccomp for 60° of phase margin with loads 16 µm long. No MIM capacitor is used in the OTA. A description of the change and the netlist of its first version went to one reviewer who had no part in it, with only the requirements. The review worked its cases in ngspice 45 on the kit's combined library, at every corner and temperature, and found the eight faults below. It found the start-up, the tracking of the cascode gate and the small-signal CMFB loop of that version sound. The design was changed for O1, O2 (in part), O4 and O8 afterwards, and the figures of the last column are from the ``ota`` datasheet (``cace/ota.yaml``, run by ``make check``) on the netlist as built, in the run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - The replica loop had 17° to 28° of phase margin at its crossover of 1.4 to 1.8 MHz with 2 pF of common-mode capacitance at ``vx``, and −1° to 13° with 50 fF. A 5 nA kick into the tail node still rang after 30 µs at tt and fs −40 °C, with ±40 mV on the output common mode.
     - blocker
     - The gate node ``dr`` of the tail sink carries about 0.5 pF of nfet gate capacitance (cell ``ota_ncap``, two 10 µm by 3 µm units).
     - Parameter ``tail`` of the datasheet (``ota_tail.sch``): the loop broken at the sink's gates, their capacitance held on ``dr`` by a second copy of the sink's cell, the inputs fed through R_IN and R_DAC with C1 floating, at least 60° at every corner and temperature.
   * - O2
     - The sense pairs of the first CMFB left their linear range within ±200 mV a side, so the output common mode moved by 110 to 200 mV with the swing, and at −40 °C with the input common mode at 0.925 V the output resistance fell to 239 MΩ a side against 408 MΩ.
     - major
     - The sense pairs are 0.42 µm by 4 µm nfets, the reference of the CMFB is the input common mode, and the pfet cascode bias is a long diode over two in parallel, which keeps both the cascodes and the loads saturated from −40 to 125 °C.
     - Partly. Results ``rout`` and ``vocm_swing`` of the parameter ``dc`` hold the outputs 190 to 410 mV apart each way in a transient: the output resistance stays at 647 MΩ a side or more, but the output common mode lies 0.741 to 0.998 V against 0.85 to 0.95 V, listed as ``miss:cace:ota:vocm_swing`` with three attempts. The attempt that held it (0.869 to 0.928 V), one sense pair on the midpoint of R2, needs a midpoint in R2, which the loop filter (``plan:block:loopfilter``) may give.
   * - O3
     - The replica's gate follows ``vx`` through its resistors and its gate capacitance, about 1.2 µs late, so a step of the input common mode reaches the output common mode amplified: a gain of 0.9 at 20 kHz and 3.4 at 100 kHz at tt 27 °C, and a fall of 245 mV for a ramp of 50 mV in 10 µs at ss −40 °C.
     - major
     - Not fixed. The resistors are 5 MΩ as built against the 12.9 MΩ of the reviewed netlist, which shortens the delay by about 2.6. A capacitor from each input to the replica's gate would shorten it further.
     - Nothing yet. No bench steps the input common mode.
   * - O4
     - Gm of each side spread by 3.9 % to 5.0 % (one sigma) with mismatch, mostly from the single 4 µm by 4 µm pfet that feeds the replica, and Q of the loop filter is about three times as sensitive as Gm.
     - major
     - The replica is fed by four bias units, two in series twice, so the feed keeps the bias unit's size and current and its own mismatch halves. The replica is five units, made 4.36 µm wide so that Gm at code 8 lands on the study's value.
     - The ``ota`` bench of ``signoff`` prints ``gm_us`` for each of its 40 mismatch samples beside ``offset_mv``. The trim search of the loop filter (``plan:block:loopfilter``) must adjust ``gm_trim`` as well as ``r2_trim``.
   * - O5
     - The resistors from the inputs to the replica's gate load each ``vx`` node to the common mode, which the sizing study does not include. With 5 MΩ and an assumed C1 of 3 pF, Q fell from 0.644 to 0.546 and f0 rose by 3 %.
     - minor
     - Not fixed in the study. The resistors are drawn at 5 MΩ (cell ``ota_rx``), and the loop filter must put their conductance into R_P.
     - Nothing yet. The loop filter (``plan:block:loopfilter``) carries it.
   * - O6
     - The combined library's ``res_xhigh_po`` gives ``.noise`` only the thermal noise of its heads: a strip of 1.29 MΩ reads 1.93 nV/√Hz against 146 nV/√Hz from 4kTR. Any ``.noise`` run that holds R2 or the OTA's input resistors in this material leaves them noiseless.
     - major
     - Not fixed. The OTA's own noise bench drives its inputs from ideal sources, so its ``res_xhigh_po`` resistors only move the common mode there. The loop filter's noise benches must add the thermal noise of every ``res_xhigh_po`` body themselves.
     - Unit test ``resistor-xhigh-noise``, listed as ``miss:resistor-xhigh-noise`` in ``signoff/pending``, with a ``res_high_po`` strip of the same value as its control.
   * - O7
     - The OTA's noise at the modulator input was 27.7 to 38.2 µV over the band in the reviewer's runs, 87 % from the input pair, and the reviewer had no full-scale value to judge it by.
     - minor
     - None needed for DR: against the full scale of 1.8 V peak, 43 µV of total noise leaves 89.4 dB. The plan's budget for the OTA's thermal part alone (98 dB below full scale) is not met, listed as ``miss:cace:ota:noise_thermal`` with three attempts.
     - Parameter ``noise`` of the datasheet.
   * - O8
     - The DC operating point sometimes converged to a point with nodes far outside the rails (the tail node at −0.76 V, an inner node at 4.8e8 V), in 2 of 30 mismatch runs and at single corners. The cause is the kit card of ``res_xhigh_po``, whose body resistance turns negative above about 307 V across a 28.3 µm strip, so the solver can settle with nodes far outside the rails: with the supply ramped in 100 µs at ss 27 °C under ``ngbehavior=hsa``, the tail node jumped from 0.355 V to 111.8 V and stayed there, with inner strip nodes near ±1e9 V.
     - major
     - Every bench sets its node guesses from operating points read at tt and moves them with temperature, checks its operating point against the rails, tries again with another shunt conductance, and writes no result when no point is sane, so that CACE fails. The datasheet's small-signal DC figures come from one continuous sweep from the operating point.
     - Every bench of the project, the CACE templates and the ``ota`` bench of ``signoff``, lists the node voltages of each operating point and transient and writes no result where one lies outside −0.3 V to 2.1 V (−0.6 V to 2.4 V in the comparator's switching benches), and ``benches/tests/test_rails.py`` runs the check just inside and just past each end of both bands. The four templates of ``cace/ota.yaml`` also retry with another shunt conductance, and ``make check`` runs them. Under the compatibility mode that CACE writes (``ngbehavior=hsa``) DC sweeps and fresh operating points at −40 °C still land on a second solution with the tail node at −0.72 V, ``dr`` at the rail and mA flowing round the ``res_xhigh_po`` strips of ``ota_rx``, which the kit model's voltage coefficient admits with hundreds of volts inside a strip; so ``ota_dc.sch`` takes Gm at the input common-mode ends and at codes 15 and 0, and the output resistance over the swing, from one transient from the operating point at rest, which follows the circuit's own point at every condition. ``test_output_resistance_over_the_swing_against_a_dc_sweep`` compares that transient with a plain DC sweep at tt 27 °C.
