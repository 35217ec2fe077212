Design review
=============

The plan was reviewed before design work began, and a second reading of the plan found four more cases. The
tables below keep each failing case, its severity, the fix or the reason for none, and the run that covers it here.
Every run named is a ``signoff sim signoff/smidge.toml BENCH --corner CORNER`` run on the schematic, started by the
``make`` target given. The figures of the first two tables are those of the first cut, of 2026-12-23, except the
R3, R8 and R9 runs, and the third table's are those of the second cut, of 2026-12-24. Where a run covers the five
corners, it is the ``signoff run signoff/smidge.toml`` of commit 5f81e76. The fourth table names its own runs.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - run and result
   * - R1
     - The MIM sees 1/gX and 1/gY in series, so the differentiator's pole is gX gY / (C (gX + gY)), half of gY/C.
     - serious
     - Every size is fitted on measured transfers. The p of at least 3 w0 rule was dropped after the second
       review (C1 and C2).
     - ``make r1`` (diff_ac, D1 of biquad_lo): pole 2.33 MHz measured, 2.52 MHz from the two-node formula without
       CY, 4.88 MHz from gY/C alone. High-frequency gain 0.435 against 0.454, alpha 28.8 ns against 28.7 ns.
   * - R2
     - The pole of D2 is a zero at p2 in the section output, which flattens the stopband.
     - serious
     - The section output is y1 + y2/rho2, with the copy ratio 1/2 close to (gX2 + gY2) / (13 gO).
     - ``make r2`` (biquad_ac, biquad_lo alone): 19.5 dB at 9 MHz, falling 25.4 dB a decade from 5 to 15 MHz, then
       a floor 25 to 27 dB below the peak from 15 to 30 MHz (1.1 dB a decade). Not met above 15 MHz. The chain keeps
       23.9 to 24.2 dB at 9 MHz (response bench, three corners). Since the fourth table's E3 the y1 copy of
       biquad_lo is delayed to meet the y2 copy, and the chain's stopband rows hold to 100 MHz.
   * - R3
     - A low pole forces a large negative b, a large X1 swing and a high sensitivity to ratios.
     - serious
     - The poles sit near f0 (D1 of biquad_lo at 1.05 f0) to lower the noise, so b is negative and X1 carries
       3.1 times the input. The sensitivity is judged through mismatch.
     - ``make r2``: X1 over input 3.11 at 2.2233 MHz. ``make r7``: noise shares below. ``make r3`` (ratio bench,
       typical, code 8 held, on the sections as kept and the transconductor before its repair): b or c of either section moved by 1 % moves the ripple from 0.91 dB to 0.87 to 1.05 dB
       and the centre by at most 0.4 %, and every case keeps two maxima.
   * - R4
     - A crossed c path leaves the common mode with a right-half-plane root.
     - serious
     - Each half makes its own inversion in the Z mirror, and nothing crosses halves inside a loop.
     - ``make r4``: poles bench (ngspice ``pz`` gives up on a biquad half, so the roots come from the node
       admittance matrix), dominant pairs at 2.240 MHz Q 2.79 and 4.022 MHz Q 2.75, rightmost root below 10 MHz at
       -0.40 MHz (typical), -0.30 (slow_cold), -0.59 (fast_hot). Stability bench, differential and common-mode
       steps: 1.6e-6, 8.2e-6 and 6.9e-7 % left after 10 us.
   * - R5
     - A strong-inversion mirror diode at the output stage's input sits above VL and forward-biases the drain
       wells of biquad_hi's output pfets.
     - serious
     - The output stage folds its input through a common-gate nfet with a DC sink.
     - ``make r5`` (chain_op): the input sits 110, 109 and 136 mV below VL - 0.1 V (typical, slow_cold, fast_hot),
       and every well's forward bias lies within 0.179 to 0.236 V.
   * - R6
     - IM3 products add in phase, and biquad_hi alone reaches -37.9 dBc.
     - serious
     - Not fixed. Both sections are driven far past their quiescent current by the test tones.
     - ``make r6`` (twotone): -25.3 dBc at the load, -24.0 dBc at biquad_lo's output node and -25.5 dBc at
       biquad_hi's (typical). Listed as pending. ``make model-twotone`` (model, 200 us, commit a41c1c2) gives the
       same IM3 as the model's 25 us record, 3.6 to 4.7 dB below the extracted transistors at the five corners
       (``doc/model_runs.md``), so the model is not used for this figure.
   * - R7
     - Noise, IM3 and power do not close together.
     - serious
     - Not closed. Power is met, and the figures show the trade.
     - ``make r7``: dynamic range 46.4 dB, supply 1.117 mW. The Y2 pairs give 30 % of the output noise, the Y1
       pairs 15 %, the c and b copies 24 % and the Z mirrors 13 %. Listed as pending.
   * - R8
     - Trim and bias move the core current at the slow-hot and fast-cold crossings.
     - moderate
     - The rail's well shift no longer follows the trim.
     - ``make crossings``: noise and twotone at slow_hot, fast_cold_low and both passives crossings. Dynamic range
       45.6 dB at slow_hot (the lowest) to 46.7 dB, IM3 -29.3 to -30.9 dBc, transconductor -57.5 dBc or better.
       Every row met at the corners is met there (the crossings record).
   * - R9
     - Binary current steps of 5.4 % at the low codes.
     - moderate
     - The trim law is (31 + code) / (46 - code), with current steps of 5.3 to 5.6 %. The centre follows the
       current with an exponent near 0.75, not 1, so the centre moves 3.9 to 4.1 % a step.
     - ``make r9`` (steps bench, fast_hot): codes 0 to 3 give 2.735, 2.840, 2.949 and 3.062 MHz, 3.83 to 3.85 % a
       step, and the largest step over all codes is 4.06 %. A row of the project's own holds every step under
       4.2 % at the five corners (3.88 to 4.06 %).
   * - R10
     - Nothing set the passband gain.
     - moderate
     - The cascade copies are sized so that the chain peaks near 0 dB.
     - chain bench: -0.59, -0.50 and -1.28 dB at 3 MHz (typical, slow_cold, fast_hot).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - run and result
   * - C1
     - With p at 3 w0, D1, D2 and the c mirror form a ring of three inverting stages with a loop gain of 9.
     - serious
     - The poles sit near f0 and 2 f0, so the loop gain is near 2, and a 0.8 pF MIM on X1 makes that node's pole
       dominant.
     - Stability bench at three corners, as in R4. A one-off transient with a 1 ns, 2 uA kick into Z of biquad_lo
       decays within 10 ns, and was not kept as a bench. Not yet run on the extracted biquad_hi.
   * - C2
     - The pole rule puts 52 dB of dynamic range out of reach within the current budget.
     - serious
     - Open. The fitted design puts the poles low, which helps, but the Y pairs still dominate the noise.
     - noise bench: 46.3 to 46.4 dB at the three corners. Listed as pending.
   * - C3
     - No row bounds the passband width, so two sections tuned together pass.
     - serious
     - Two rows of the project's own: the -3 dB width (2.2 to 2.7 MHz) and the ripple over the whole passband. The
       ripple between the outer maxima refuses a response with fewer than two maxima.
     - response bench: width 2.44, 2.47 and 2.40 MHz, ripple over the passband 1.10, 1.09 and 1.41 dB. Tests with two
       sections both at 3 MHz read a width of 0.68 MHz and 13.3 dB of ripple.
   * - C4
     - The mixer's common mode is undefined, and 0.9 V starves a PMOS pair at 1.62 V.
     - serious
     - The transconductor is AC-coupled on chip with its own gate bias (high-pass corner 85 to 126 kHz).
     - gm_ac and gm_op block benches at 0.3 and 1.5 V. A row of the project's own runs the chain bench with the
       mixer at 0.3 and 1.5 V at every corner: -0.59, -0.50 and -1.28 dB.

Review of the first cut
-----------------------

The landed first cut was measured again with an independent set of testbenches and taken apart in a scaling study
and a linear model of both sections. The corners named are typical, slow_cold and fast_hot, and the project's
sf_cold and fs_hot.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - run and result
   * - D1
     - Eight block decks include a model copy under ``/tmp``, so sign-off fails in a fresh clone.
     - serious
     - The includes are removed, since signoff supplies the models, and nothing in the project names a path
       outside the clone. ``make bench`` runs from the venv that the set-up makes.
     - ``.ci/run`` in a fresh clone in a new folder, and a search of benches, design, signoff, smidge, the
       Makefile and ``.ci`` for absolute paths.
   * - D2
     - DR + 0.23 \|IM3\| stays on a line near 52.3 dB for any core current, against 61.2 dB needed.
     - serious
     - Three attempts, each recorded with its figures and runs in the failure notes. The design kept reaches
       53.0 dB at typical and 53.3 dB at slow_cold. Open.
     - twotone, noise, power and response (20 samples) at typical and slow_cold for each attempt, and the model of
       both sections (``doc/line_model.py``).
   * - D3
     - At sf and 0 C, VGP falls to 0 V and the trimmed centre to 2.40 MHz.
     - serious
     - The well shift is 0.276 V and flat over temperature, from ishift through a tapped res_high_po network and
       the Vgs of a weak-inversion diode. The sf_cold and fs_hot corners are in the project's configuration.
     - chain_op at the five corners: shift 0.259 to 0.294 V, VGP 56 mV (sf_cold, code 6, 0 C) to 467 mV at the
       codes picked. rail_op at 0, 27 and 70 C at the five corners: shift 0.259 to 0.293 V, within 1.2 mV over
       temperature at each corner. centre: 2.92 to 3.10 MHz at the five corners.
   * - D4
     - The stability row passes slow rings, runs at code 8 with a 5 ns step, and has no damping figure or rail
       rows.
     - serious
     - The stability bench runs at the trimmed code with a 0.2 ns step, kicks each Z node for 1 ns, and judges the
       ring above 10 MHz by its damping. The rail bench has damping and residual rows, and the start-up bench two
       brown-outs, to 0.9 and 0.3 V.
     - stability, rail_step and startup at the five corners: damping 0.211 to 0.216 (row 0.35), rail residual
       8.8e-5 to 6.3e-4 % and rail damping 0.101 to 0.199, restart after the brown-outs 4.4 to 5.5 us. The same at
       the four crossings. With biquad_hi extracted (commit b4cf724): damping 0.212 to 0.215, its own Z kicks
       0.067 to 0.080.
   * - D5
     - The bulk-driven wells have no junction to the substrate and the inner nets no wire load, and single MIMs
       differ from the drawn unit arrays.
     - serious
     - Each section's file carries well, MIM plate and wire estimates, and every MIM is written as its 2 x 2
       unit array. Both sections are refitted with ``make fit``.
     - response at the five corners: ripple 0.39 to 1.19 dB, width 2.43 to 2.55 MHz, attenuation 22.9 to 24.9 dB.
       biquad_hi is now drawn and extracted, with its MIMs fitted again: ripple 0.54 to 1.20 dB, width 2.42 to
       2.56 MHz, attenuation 23.7 to 24.7 dB at the five corners (commit b4cf724).
   * - D6
     - The mismatch ripple is 1.96 of 2.0 dB at typical, and samples fail at the slow and fast corners.
     - serious
     - The fit aims at a 0.75 dB ripple. Every ratio of the sections, and every block current of the other blocks,
       is referenced to 3 units or more, with the one-unit VGP replica, the start-up sense diode and two 1:1
       mirrors kept with their reasons. A dead state of the transconductor's bias, which some samples found, has
       a start-up. Five attempts at slow_cold are recorded, and the design review's levers are priced in the
       failure notes.
     - response, 20 samples, at the five corners: worst 1.66 dB at typical, 2.36 dB at slow_cold (4 samples over,
       pending), 1.09, 1.57 and 1.86 dB at fast_hot, sf_cold and fs_hot. ``make mismatch``: 200 samples at
       typical, worst 1.763 dB. With the 0.75 dB fit and biquad_hi extracted (2026-12-24): worst 1.42, 1.87, 0.86,
       1.26 and 1.46 dB at the five corners, none over 2 dB. ``make mismatch`` now covers slow_cold too.
   * - D7
     - The two-tone drive comes from the transconductor's short-circuit current, and no test catches a factor of
       2 in the drive or the noise signal. The transconductor alone reaches -39.7 dBc at fast_hot.
     - serious
     - The drive comes from the current sensed entering biquad_lo, and tests on a synthetic filter check the
       drive, the noise signal and the share parser. The transconductor's pairs get their headroom back at the fast
       and hot corners, and the out stage's own IM3 is sensed and printed. Both have rows of the project's own.
     - twotone at the five corners: transconductor -56.1 to -61.2 dBc, out stage -76.2 to -87.1 dBc (rows
       -50 dBc). ``make test``.
   * - D8
     - The output stage's booster reaches 1.42 V at slow_cold and its input impedance 1.2 kOhm.
     - moderate
     - The common gate is a native nfet_03v3_nvt, so the booster sits at 0.50 to 0.71 V. out_op and out_ac take
       their rail levels from the real bias and rail blocks.
     - out_op and out_ac at the five corners: booster headroom 683 to 1195 mV (row 100 mV), input impedance 98
       to 123 Ohm (row 300 Ohm). The same at the four crossings.
   * - D9
     - Three res_high_po are outside the kit's characterised widths.
     - moderate
     - Every res_high_po of the bias and rail is 0.35 um wide, with its value set by the length.
     - bias_trim at typical: irail 10.03 uA at code 8, igm 9.99 uA, ishift 1.24 uA, as before. startup at the five
       corners: 3.3 to 6.9 us.
   * - D10
     - 667 uA at 1.8 V is over 1.2 mW, and the power deck runs at code 8.
     - moderate
     - The power bench picks the trimmed code like the other command benches. A row of the project's own holds
       the supply current at 640 uA.
     - power at typical: 634.1 uA and 1.141 mW at code 8, the code typical picks.
   * - D11
     - The ripple over the fixed 2.16 to 4.16 MHz band is not printed.
     - minor
     - The response bench prints it beside the scaled one, as a stretch row.
     - response at the five corners: 0.96 to 1.46 dB (fast_hot). At the crossings it reaches 1.64 dB at
       slow_hot.

Review of the second cut
------------------------

The landed second cut was measured again at the five corners with biquad_hi extracted, and the plan beyond the
specification was read. The runs below are of 2026-12-24. ``build/final_resp`` is ``signoff sim
signoff/smidge.toml response --corner typical,slow_cold,fast_hot,sf_cold,fs_hot --samples 20 -j 8`` on commit
2d2518f, and the sign-off run is ``signoff run signoff/smidge.toml`` on the same commit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - run and result
   * - E1
     - The sixth order's width row, copied from the fourth order (2.2 to 2.7 MHz), rejects its own reference,
       whose -3 dB width is 2.19 MHz.
     - serious
     - Width 1.95 to 2.45 MHz for the sixth order, when it is built.
     - Not run. smidge6 is not built, and it stands in ``signoff/pending``.
   * - E2
     - At Q 6.37 with the poles placed as in the fourth order, 1 % of b adds about 0.6 dB of ripple, and 20
       mismatch samples would miss 2 dB at every corner.
     - serious
     - The three-section chain is priced on the line model before it is sized.
     - Not run. smidge6 is not built, and it stands in ``signoff/pending``.
   * - E3
     - A stopband row from 15 MHz fails even for a perfect stopband, and the chain rose again to 30.4 to 32.6 dB
       below its peak between 38 and 48 MHz.
     - serious
     - The response bench sweeps to 200 MHz. Two rows of the project's own hold the least attenuation from 20 to
       100 MHz at 36 dB and the attenuation at 30 MHz at 40 dB. biquad_lo's y1 output copy is delayed through 2 kOhm
       and 0.5 pF to meet its y2 copy, so the section output keeps cancelling above 15 MHz.
     - ``tests/test_measure.py``: the fitted 0.75 and 0.9 dB shapes at centres moved by -2.6 % and +3.4 % pass
       (37.7 dB least at +3.4 % for 0.75 dB), and a flat floor 32 dB down fails. ``build/final_resp``: least
       attenuation 37.6 (slow_cold) to 40.1 dB, 43.1 to 46.3 dB at 30 MHz, every passband row met.
   * - E4
     - DR + 0.23 \|IM3\| rewards the signal level in the loops, so attempt 2 ranked first and lost 10 dB of IM3.
     - serious
     - Designs are ranked by the level-free DR + 0.5 \|IM3\|, and the price of both limits is taken from the core
       scaled by 2 and 3.
     - ``make merit`` on commits e208831 and cf7470b at typical and slow_cold: the kept design ranks first at 61.2
       dB (60.5 and 60.8 dB for attempts 2 and 3), and no recorded trial gains from the level alone. The design as
       it stands gives 61.45 dB, and scaled by 2 and 3 the merit gains 9.1 and 9.8 dB a decade, so both limits
       need about 12 times the core current, 10.9 mW at typical.
   * - E5
     - Every untried mismatch lever breaks a budget.
     - serious
     - Each lever is priced before it is sized, and no budget is eased. Higher poles (66 uA against 5.9 uA left)
       and a longer channel (VGP 55.9 mV at sf_cold) are not sized. A wider pfet unit was sized and failed (2.58 dB
       at slow_cold). A 0.75 dB fit target is kept.
     - response with 20 samples at the five corners (``build/final_resp``): worst 1.31, 1.72, 0.88, 1.25 and 1.26 dB
       at typical, slow_cold, fast_hot, sf_cold and fs_hot. Power, rail_op, steps and stability in the failure notes
       (Mismatch at every corner, third round). ``make mismatch`` (200 samples): worst 2.13 dB at typical (1 of
       200 over 2 dB) and 2.79 dB at slow_cold (7 of 200 over).
   * - E6
     - The datasheet gives the bias start-up as the filter's, every trimmed part within 2 %, and no ripple window.
     - minor
     - The datasheet says what each covers.
     - Sign-off run and ``make mismatch`` on commit 2d2518f, no new run.
