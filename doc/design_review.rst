Design review
=============

This table keeps every finding against the MULCAS plan with the case that fails, its severity, the fix that the project carries, and the test or run that covers it. Findings 1 to 8 are those of the design review of the architecture, findings 9 to 12 those of its review of the linearity change, and findings 13 to 17 those of its review of the buffer-shaper plan, and findings 18 to 21 those of its review of the layout and views plan, numbered as there. Finding P1 was raised against the project's first layout, findings P2 to P5 against the signed-off column amplifier, in its review of CI time, hand-over, supply rejection and sizing of any specification, finding P6 against the shape of the code before the second block, findings P7 to P9 against the buffer-shaper's schematic and benches, findings P10 and P11 against the buffer-shaper's first layout, and finding P12 against two statements of the documents. Where a covering test belongs to a part that is not built yet, the row says so, and the part stands in ``signoff/pending``.

Figures quoted below come from ``bash .ci/run`` on a clean clone of commit 80b74ea, with ``PDK`` unset and an empty ``HOME``: the sizes from its ``make``, the figures of tests from its ``make test``, and the rows from its ``signoff run signoff/column_amp.toml`` on the extracted layout. A row that quotes another source names it.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - The RD rule of the plan misses 1% settling in 4 us at the RC-high corners, because a unit of res_high_po rises 19% at ff_rc_high and 85 °C and CL 12%.
     - high
     - ``mulcas size`` computes the time constant at all 15 locked points from the kit's own parameter and model files (sheet, head, sw_polycd, tc1 and tc2 from 30 °C, MIM area and edge), picks the slowest, budgets C_out by name (overlap, drain junction, a third of RD's poly, wiring), and repeats until no size moves. The target is 3.6 us at the slowest point. The wiring term is the extracted capacitance on OUT, kept in ``layout/column_amp.wiring``.
     - Tests ``size-1.1`` (slowest pick with unequal values in both orders), ``size-7.1`` (the slowest point is an RC-high one), ``kit-1.1`` to ``kit-1.4`` (kit values against a hand calculation and ngspice). In ``signoff run`` the gain bench gives f3db = 212.6 kHz at ff_rc_high, 85 °C, against a pole of 203.3 kHz from the sizing. The settle bench on the extracted netlist (CI run of commit f3152e1) gives 3.457 us at ff_rc_high, 85 °C and 3.358 us at ss_rc_high, 85 °C, against the 4 us row, so ff_rc_high at 85 °C is the slowest point, as the sizing found. Test ``settle-2.1`` holds the settle bench within 10% of ln(100) / (2 pi f3db) from the gain bench, both read from the sign-off run on the extracted netlist at ff_rc_high, 85 °C (3.457 us against 3.447 us in the CI run of commit 70aabd7).
   * - 2
     - The "CL taken in fF" fault, planted in the spec reader, feeds 1 fF to both the equations and the netlist, so every comparison agrees, and the sizing runs away.
     - high
     - The reader needs a suffix on every load, current, time and length. The bench parameter file carries the specification's own load text (``.param cload_spec=1p``), and the gain bench prints it beside ``cout_pf``. Every derived size is bounded.
     - Tests ``spec-1.2`` (``cload 1000f`` is 1e-12 F), ``spec-2.1`` (``cload 1`` fails), ``spec-2.2`` (``cload 1 pF`` fails), ``netlist-1.2`` (the load text reaches the bench unchanged), ``size-3.1``, ``size-7.2`` and ``size-7.3`` (bounds). The ``cl_in_ff`` ``[[fault]]`` plants the slip in the equations alone (the kT/C terms and the RD CL time constant take the load in fF while the netlist keeps farads), and ``mulcas measure`` must then fail on the noise, the pole and the load. The ``cds_dropped`` ``[[fault]]`` drops the CDS factor, which moves the noise by 29%, and the CDS factor's 10% window must catch it. Tests ``measure-1.2`` to ``measure-1.6`` hold each window just past its edge in both senses, and ``measure-1.4`` a load text that ngspice reads otherwise.
   * - 3
     - A rule that only asks for a closed p+ ring around M1 passes on the body ring that the kit's generator draws, so it cannot see a deleted guard ring.
     - high
     - The layout draws the guard ring as the plan defines it: a 0.6 um p+ tap ring wholly outside the deep n-well, enclosing the n-well ring, contacted to metal 1 and labelled VSS. The body ring stays on S.
     - ``layout/guard_ring.py`` (KLayout, ``make check-guard``) checks exactly this ring and never counts a p+ tap inside the deep n-well. Tests ``guard-1.1`` (the body ring alone fails, even labelled VSS), ``guard-1.2`` and ``guard-1.3`` (the guard ring passes alone and around the body ring), ``guard-1.4`` and ``guard-1.5`` (a 0.3 um gap in the tap or in the implant fails), ``guard-1.6`` and ``guard-1.7`` (0.49 um fails, 0.50 um passes, the narrowest side is named on either side), ``guard-1.8`` and ``guard-1.9`` (a ring on VDD, or on no label, fails), ``guard-1.10`` (a ring crossing into the deep n-well fails), ``guard-1.11`` (metal 1 cut across the ring fails), ``guard-2.1`` to ``guard-2.5`` (a missing layer, a missing, truncated or foreign file and no argument fail), ``guard-3.1`` and ``make-1.3`` (the built cell and the 2 pF cell pass), and the last test of ``layout.test`` (every drawn layout case passes). In ``signoff run`` DRC and LVS pass with the body on S, and the ``guard_removed`` ``[[fault]]`` (the ring's tap, li, metal 1 and contacts left out) makes ``make check-guard`` fail with "no closed p+ tap ring outside the deep n-well encloses the n-well ring".
   * - 4
     - The buffer-shaper's f_lp, sized on gate gm alone, lands at 1.9 to 2.1 MHz against a 1.92 MHz maximum.
     - high
     - Size on gm + gmb + gds of follower and sink against C_lp plus the node. Step 4 of ``mulcas size`` takes gm, gmb and gds of MLP from the follower table (bulk on VSS, at the branch current) and the sink's gds at OUT's voltage, and solves MLP's width for f_lp on their sum.
     - The sizes that ``mulcas size specs/buffer_shaper.spec`` writes (committed as ``cells/buffer_shaper.sizes.tcl``) give MLP 0.44/1 um with gm 8.353 uS and gmb 1.645 uS, so gmb is 16% of the 10.05 uS that sets f_lp at 1.599 MHz. In the CI run of commit 77f3e1e the shaper bench on the schematic gives f_lp = 1593.6 kHz at tt, and ``mulcas measure`` sets the prediction beside it (ratio 1.004, window 10%). The ``flp_without_gmb`` ``[[fault]]`` drops gmb from the output conductance in the equations alone, and ``mulcas measure`` then fails on the low-pass corner (1338 kHz predicted, −16%). Tests ``tables-5.1`` (the follower table against a direct operating point off the grid), ``shaper-3.1`` to ``shaper-3.3``, ``shaper_measure-1.3`` (each window just inside and just past its edge, both senses) and ``shaper_bench-1.1`` (the bench's corners against a stand-in of known gm and C).
   * - 5
     - Two mirrored 1 uA sinks put the buffer-shaper current at 2.05 to 2.2 uA against 2 uA.
     - high
     - Bias each branch below the budget with the sinks as built, and print the budget and its margin. Finding 13 sets the branch lower still.
     - In the CI run of commit 77f3e1e the shaper bench, with the sinks mirrored from the bias cell, gives ``idd_ua`` = 1.439 uA at tt, 27 °C against the 2 uA row, and 1.715 uA at ff, 85 °C, the worst of the project's nine points, against 1.721 uA predicted. See finding 13 for the drift.
   * - 6
     - A square 1 pF MIM is 22.2 um wide and does not fit the 20 um column.
     - medium
     - CL is a rectangle. The kit's MIM generator adds a 1.86 um bottom-plate strip beside the MIM, so MULCAS takes the width as the cell width less that strip and 0.25 um each side, 17.6 um in a 20 um cell, and the length from the kit's model (28.02 um for 1.00 pF at tt). A load that would need a side above the generator's 30 um limit is split into equal units in one column, and a load that needs more than 12 units stops the sizing.
     - Tests ``size-4.6`` (the 1 pF load is one 17.6 um unit within 1%), ``size-4.1`` (a load just over one 30 um unit takes two), ``size-4.7`` (a 60 um cell keeps each side within 30 um, 5 pF in a 12 um cell takes nine units), ``size-4.9`` (more than 12 units stops), ``netlist-1.5`` (one schematic instance per unit), ``make-1.2`` (the 2 pF case in two units passes DRC and LVS) and the layout variants of ``layout.test``. The width row of ``signoff run`` is met at 19.46 um.
   * - 7
     - A 1 GOhm PTAT reset needs 26 pA and an unbuildable resistor.
     - medium
     - Run the PTAT near 26 nA with about 2 MOhm, scale the reset pfet 1000:1, add a start-up path, report at gmin 1e-12 and 1e-15. Step 7 of ``mulcas size`` sets R in whole res_xhigh_po units and K in whole copies of MR, with eta of the simulated pnp pair and rho, the ratio that MD's drain bias adds, from the reset pair's table.
     - The sizes give R = 1.94 MOhm in 2 units of 0.35 by 131.565 um, I_ref 28.27 nA, eta 1.020, rho 1.093 (MD at V_SD 0.609 V) and K = 1000 for R_r = 1.000 GOhm. ``shaper_bias`` is written from them with a start-up leg that senses a copy of the core current. In the CI run of commit 77f3e1e the bias bench gives I_ref 28.28 nA at gmin 1e-12 at tt, 27 °C, the two gmin values within 0.017% at every point (own row ``iref_gmin``, at most 2%), the core's first 90% crossing at 5.08 us at ss, −40 °C, the slowest point (own row ``startup``, at most 20 us), the voltage across R within 0.3% of the pnp pair's delta V_BE (``core_pct``), and R_r = 0.982 GOhm at tt against 1.000 predicted. Tests ``shaper_model-3.1`` to ``shaper_model-3.3`` (R_r against a hand value and its sense), ``tables-5.3`` (the reset pair's table against a direct simulation), ``shaper_bench-2.1`` to ``shaper_bench-2.3`` (I_ref, R_r and the start-up time of a stand-in by hand, and a core that never starts stops the bench), and the ``rr_inverted`` ``[[fault]]``, which takes R_r as I_ref / U_T and makes ``mulcas measure`` fail on R_r.
   * - 8
     - ``signoff`` fails every buffer-shaper row while the block has no layout.
     - medium
     - Keep every buffer-shaper row in ``signoff/pending`` until the layout exists, while their schematic items pass. ``signoff/buffer_shaper.toml`` names both cells with no layout, so each row fails for want of it and is held to the schematic in an item of its own.
     - In the CI run of commit 77f3e1e ``signoff run signoff/buffer_shaper.toml`` ends SIGNOFF OPEN: the three locked rows and the own rows ``current_corners``, ``startup`` and ``iref_gmin`` fail only for want of a layout, each with its row in ``signoff/pending``, and every schematic item passes, as do both faults. Test ``make-4.3`` (``make`` signs the buffer-shaper off with its own configuration).
   * - 9
     - RD/RS sits on a rounding edge for a gain of 8, and widening M1 alone cannot bring the INL back at the upper ratio. The review of the linearity change (Design review of the architecture, Review of the linearity change) quotes 2.11% at ss_rc_high and ss_rc_low, −40 °C, against 2%, for the first layout (M1 110.72/4 um, RD/RS = 12), from review benches that are not in this project.
     - high
     - ``mulcas size`` computes the end-point INL at every point from the reset loop and the EKV law over the whole input range (``model::linearity``), never from the first-order formula. When the worst point is above 90% of the INL row of the limits file, the linearity step first lowers RD/RS one RD unit at a time (two RS units give half steps), while the least gain stays above 1.1 times the row's minimum and the noise under 90% of its row. Only then it raises W/L, first by shortening L toward 1 um at the same width, then by widening at 1 um, and it stops naming the cap when the input capacitance of M1 would pass 1 pF first. The step starts afresh from the gain's ratio and the base M1 each round. A ratio in half steps leaves a spare place in the last array row, drawn as a dummy tied to the end dummy.
     - Tests ``model-3.1`` (INL of an exponential law against its closed form), ``model-3.2`` (against the first-order formula), ``size-1.3`` (worst-point pick in both orders), ``size-5.1`` and ``size-5.2`` (INL just inside and just past the aim), ``size-5.3`` (the ratio moves, not the width), ``size-5.4`` (the width moves when the noise is at its aim), ``size-5.5`` (the cap stops the step), ``array-1.5`` and ``layout-1.4`` (spare dummies), ``inl-2.1`` (1.802% simulated on the schematic at ss_rc_low, −40 °C, against 1.793% predicted). The sizing settles at M1 229.52/1 um in 8 fingers and RD/RS = 23/2, and the ``inl`` row of ``signoff run`` is met at all 15 points, worst 1.803% at ss_rc_low, −40 °C.
   * - 10
     - The Miller bound on the column line misses a third of the input load: cgdo W (1 + G) leaves out the lightly doped overlap and the bootstrapped gate-source part.
     - medium
     - ``model::input_capacitance`` takes W (cgdo + cgdl) (1 + G), plus W (cgso + cgsl) and (n − 1)/n of the oxide over W (L − 2 dlc), divided by 1 + gm RS. The extracted IN–OUT wiring of ``layout/column_amp.wiring`` adds its own Miller part. The gain bench prints ``cin_pf`` from the admittance of IN at 1 kHz, and the project's own row ``input_capacitance`` holds it under 1 pF at all 15 points.
     - Tests ``model-4.1`` (hand calculation), ``gain-1.1`` (a stand-in with known gate capacitances), ``gain-2.1`` (0.795 pF simulated on the schematic at ff_rc_high, −40 °C, against 0.838 pF predicted). ``signoff run``: ``input_capacitance`` met, worst 0.923 pF at ff_rc_low, −40 °C.
   * - 11
     - The plan's infeasible-budget stop divided by C_out alone, so it needed about 0.2 uA and could never fire, and MULCAS printed only "reset current ... is over the budget".
     - medium
     - The budget is checked once the sizing has settled. RD is capped by settling at τ_max / (CL + C_out) at the slowest point, and the reset loop then fixes the current at every point. When the largest of these currents is above ``current_budget``, MULCAS stops and names the budget, the current the loop needs, the point, the cause, and the smallest budget that sizes, rounded up to 0.01 uA, with a note when that is above the current row.
     - Tests ``size-7.4`` (a budget 0.1% under the largest reset current stops with the whole message), ``size-7.5`` (0.1% over sizes), ``cli-2.1`` (a 2 pF load with a 3 us CDS interval needs 9.51 uA at ff_rc_low, 85 °C, above the 8 uA row).
   * - 12
     - A specification and the limits file can set conflicting targets: a budget above the current row, or T_cds / n_tau that sizes for more settling than the settling row allows.
     - medium
     - The specification gives the design inputs and the limits file the rows it has no key for. ``mulcas size`` stops with both named when ``current_budget`` is above the current row, when ln(100) × 0.9 × T_cds / n_tau is above the settling row, or when the target gain is outside the gain row.
     - Tests ``size-6.2`` (a budget of 8.01 uA stops against the 8 uA row, 8 uA passes), ``size-6.3`` (T_cds of 4.45 us sizes for 4.010 us and stops, 4.43 us passes), ``size-6.4`` (a gain of 9.51 stops, 9.5 passes).
   * - 13
     - The buffer-shaper's sinks follow the PTAT reference, so the project's own 2 uA row at every temperature fails at 85 °C: 1.855 uA at 27 °C becomes 2.21 uA by the PTAT ratio alone, and about 2.56 uA with the temperature coefficients of res_xhigh_po, which the kit's ngspice model does not apply to the resistor's body.
     - high
     - Step 3 of ``mulcas size`` takes the reference current eta U_T ln N / R at each of the nine points of the own current row (tt, ss and ff at −40, 27 and 85 °C), from the pnp pair's and the res_xhigh_po unit's tables, and the same with the resistor's tc1 and tc2 applied by hand. It budgets the larger at the hottest point and rounds the branch down to whole nA. Step 8 checks the locked current row at tt and the own row at all nine points, both ways, before anything is written.
     - The sizes of the CI run of commit 78e4efc set 722 nA a branch, 1.444 uA at tt, 27 °C. At ff, 85 °C the two followers draw 1.721 uA as simulated and 1.998 uA with the drift, and 1 nA more a branch would give 2.0005 uA (test ``shaper-1.4``). Tests ``shaper-1.1`` (every row at every point), ``shaper-4.2`` (the hottest point in both orders and on a tie), ``shaper-4.8`` and ``shaper-4.9`` (the own row's worst miss in both orders, a current just under and just over both rows), ``shaper-2.7`` and ``shaper-2.8`` (a budget just over and just inside the row), ``shaper-5.3`` (both currents at 85 °C are printed), ``tables-6.1`` and ``tables-6.2`` (the kit's resistor against ngspice, and the drift against a hand value). In the CI run of commit 77f3e1e the own row ``current_corners`` is met on the schematic at all nine points, worst 1.715 uA at ff, 85 °C, which the kit's resistor drift by hand (0.8615 of the simulated value at 85 °C) would raise to 1.991 uA. It waits in ``signoff/pending`` for the layout. The bias cell keeps every pfet copy under a cascode, so the core's resistor voltage stays within 0.3% of the pnp pair's delta V_BE from −40 to 85 °C, as the sizing's temperature factors assume: with the pfet copies bare (commit 8b695da), its sign-off run drew 1.775 uA at ff, 85 °C, 2.061 uA with the drift.
   * - 14
     - CI never builds or signs off the buffer-shaper, so a broken shaper netlist, its planted faults and its schematic items never run.
     - high
     - ``make`` builds every file in ``specs/``, each with the steps of the block that its ``block`` key names (``make/column_amp.mk``, ``make/buffer_shaper.mk``), and ``make SPEC=FILE`` builds one. The buffer-shaper's steps size, write the netlists and decks, run ``mulcas measure`` and sign off with ``signoff run signoff/buffer_shaper.toml``, with ``-D build=NAME`` for any other build.
     - In the CI run of commit 77f3e1e ``.ci/run`` prints ``make: specs/buffer_shaper.spec``, its ``mulcas measure`` table and its sign-off with both ``[[fault]]`` entries caught. Tests ``make-4.1`` (plain ``make`` takes every specification), ``make-4.2`` (a file naming no known block stops ``make``), ``make-4.3`` and ``make-4.4`` (the buffer-shaper's steps, and ``-D build`` for another build).
   * - 15
     - The reset-noise prediction and the noise bench disagree by 21% at 160 kHz and by 29% at 80 kHz, because equation 6.11 drops the reset pole near 37 kHz and the kit's pfet at zero drain bias gives 0.69 of the Nyquist noise.
     - high
     - ``model::q_r`` integrates equation 6.10 over frequency with the reset pole, f_hp, f_lp and the parasitic pole, and ``mulcas size`` prints equation 6.11 beside it. The noise bench replaces MR by a resistor of MR's own chord resistance from the same deck. ``mulcas measure`` refers each term to IN through the gains from its node to OUT, over the signal at the band-pass peak, and compares the ENC without RHP with the thermal parts of MSF, MLP and the reset in ngspice.
     - Tests ``shaper_model-4.1`` (the integral against the closed form of the three-pole integral at 160 and 80 kHz, 10.762 and 14.293 electrons for 1 GOhm and 4.3 fF), ``shaper_model-4.2`` (equation 6.11 reads 17.7% and 25.4% higher there), ``shaper_model-4.3`` to ``shaper_model-4.6``. The sizes that ``mulcas size specs/buffer_shaper.spec`` wrote in the CI run of commit 78e4efc (committed as ``cells/buffer_shaper.sizes.tcl``) predict 10.72 electrons of reset noise against 12.67 by equation 6.11. The architecture (MULCAS architecture, Buffer-shaper, Equations) quotes 8% and 21% for equation 6.11's excess. The closed form gives 17.7% and 25.4% with the low-pass pole, and about 11% and 21% without it, so its 8% matches neither. In the CI run of commit 77f3e1e ``mulcas measure`` gives 12.13 electrons predicted against 12.71 simulated at f_hp 160 kHz (window 25%), the reset term 11.80 against 12.09, and test ``shaper_measure-4.1`` gives 15.17 against 15.76 at 80 kHz. Test ``shaper_bench-4.3`` holds the bench's reset term within 10% of the integral.
   * - 16
     - The sizing had no stop when f_lp cannot be reached: the low-pass follower's conductance saturates as it widens, so ``c_lp 3p`` at 1.6 MHz has no width.
     - medium
     - Step 4 finds the largest output conductance over the tabulated widths and lengths at the branch current, and stops naming ``c_lp``, the conductance needed, the largest reachable and the c_lp (or, inside the row, the f_lp) that would hold it. A load too small for the narrowest and longest MLP stops the same way. Every derived size is bounded: MLP and MSF within the tabulated widths and lengths, RHP and R in at most 64 units of at most 150 um, CHP and CLP in MIMs of 2 to 30 um sides, K within 1 to 10000 copies.
     - In the CI run of commit 78e4efc: tests ``shaper-3.1`` (``c_lp 3p`` needs 30.16 uS, the widest MLP reaches 18.08 uS at 722 nA, and ``c_lp 1.76p`` would hold it), ``shaper-3.2`` (1.76 pF sizes and 3% more stops), ``shaper-3.3`` (``c_lp 50f`` stops, and the 0.315 pF it names sizes), ``shaper-4.1`` (the buffer width's bounds), ``shaper-4.3`` to ``shaper-4.5`` (units and MIMs just under and just over one, and past their bounds), ``shaper-2.6`` (``f_lp 20meg`` stops before any simulation naming the low-pass row).
   * - 17
     - The column amplifier's file cannot pass a dispatcher whose key table lacks ``block``.
     - medium
     - ``block`` is the first key of every file. The shared reader checks it and takes the key table of the block it names, and the command line and ``make`` run that block's steps.
     - Tests ``spec-3.1`` to ``spec-3.8``, ``spec-5.7`` and ``spec-5.8`` (a buffer-shaper file without ``block`` or naming an unknown block stops with the file and line), ``spec-5.1`` to ``spec-5.6`` and ``spec-6.*`` (every buffer-shaper key just inside and just past its range), ``shaper-5.1`` and ``shaper-5.2`` (``mulcas size`` on such files), ``make-4.2``.
   * - 18
     - The deep n-well of the column amplifier spans 14.95 um of its 19.46 um cell, so neighbours in a row of columns sit 4.5 um apart against the kit's 6.3 um, and each cell's guard ring keeps the wells from merging.
     - high
     - The deep n-well is held to the cell width less 6.3 um, which bounds M1's fingers across the cell. The sizing takes it as a size limit and a stop on it names ``cell_width``.
     - Not built yet: the row of columns, its DRC at the cell pitch and the tests just inside and past the bound come with ``column_row``, which stands in ``signoff/pending`` as ``mulcas:release:column_row``.
   * - 19
     - The column amplifier's input-capacitance check adds the IN wiring at face value, so the Miller part of M1's gate-to-drain contacts (about 12.4 fF, seen times 1 + G) goes uncounted, and the sweep's 2 pF file predicts 0.967 pF where its extracted layout gives 1.011 pF.
     - high
     - The IN to OUT coupling is to be weighted by 1 + G and the IN to S coupling by 1 − gm RS / (1 + gm RS), per um of M1 width, from the committed wiring file.
     - Not built yet: the 2 pF case stands in ``signoff/pending`` as ``mulcas:sweep:column_amp_load_2pf`` until the weighted check is built.
   * - 20
     - A ``cin`` row of 4.6 fF for the buffer-shaper cannot be met by any layout, because the extraction adds MSF's gate head, MR's drain metal, MR's drain junction (which a netlist without AD and PD omits) and the IN route.
     - high
     - Every transistor line of both cells carries AD, AS, PD and PS as the kit's generator draws one finger (``::mulcas::kit::diffusion``). The prediction counts MR's overlap and drain junction (the kit's phv_model card at zero bias), MR's drain metal, MSF's gate head and the IN route (the tech file's own extraction coefficients times the generator's shapes and the floorplan's route), and prints each part. The project's own row ``cin`` is 5.4 fF. The generator draws IN as 2.54 um of metal 1 and checks the drawn length against the floorplan's.
     - The CI run of commit 60990a0 (``bash .ci/run`` on a clean clone): the drawn block predicts 5.246 fF (sensor 1.000, outside 2.900, MSF gate 0.250, MR overlap 0.082, MR drain junction 0.252, MR drain metal 0.109, MSF gate head 0.438, route 0.215 fF), the schematic gives 4.600 fF against 4.483 fF of schematic parts, and the shaper bench on the extracted block with the schematic bias gives 5.344 fF at tt, 27 °C, 1.0% under the row. Tests ``shaper_input-*`` (each part against a hand calculation, AD, AS, PD and PS against Magic's extraction of the generator at two sizes of each kind, a tech file without a coefficient or with a garbled one), ``shaper_netlist-1.5`` and ``shaper_netlist-1.6``, ``shaper_layout-1.2`` (the drawn route against the floorplan). The row stands in ``signoff/pending`` until ``shaper_bias`` is drawn.
   * - 21
     - A wide MD passes LVS, because netgen merges parallel devices by summed width, while 100 devices 4.2 um wide draw about 12 times the current of 1000 of 0.42 um at the same V_SG and cut R_r to about 70 MOhm.
     - medium
     - The project's own row ``r_reset`` (0.7 to 1.4 GOhm at every corner and temperature, extracted) and a planted fault that draws MD as 100 devices of 4.2 um.
     - Not built yet: ``shaper_bias`` is not drawn, so the row and the fault come with its layout (``mulcas:release:buffer_shaper_layout`` in ``signoff/pending``).
   * - P1
     - V_sf was a free sizing result, so the benches could force a reset point that no pixel follower reaches, and V_sf could even be negative.
     - high
     - V_sf is no longer an output. The specification names the pixel follower (``sf_width``, ``sf_length``, ``sf_current``), MULCAS simulates it at every corner and temperature and solves the reset current from the loop OUT − V_sf = V_GS + I·RS, and the gain bench closes the same loop through the same follower before it holds IN.
     - Tests ``model-2.1`` (the loop closes within 1 uV), ``model-2.2`` (a larger drop gives less current), ``model-2.3`` (a loop without a solution fails). The row ``follower_drop`` of ``signoff/column_amp.toml`` keeps V_sf of the simulated follower between 0.5 and 1.5 V at all 15 points. An earlier row on the move of OUT when IN is held was removed, because IN is held at the level that the bench has just measured, so OUT could move only by print rounding. In ``signoff run`` the gain bench found V_sf = 0.926 V and 3.20 uA at tt, 27 °C on the extracted netlist, against 0.924 V and 3.24 uA from the sizing. ``follower_drop`` is met from 0.758 V (ff_rc_high, 85 °C) to 1.105 V (ss_rc_low, −40 °C).
   * - P2
     - CI took 23 min 33 s on 8 cores and 29 min 39 s on 2, nearly all of it one process at a time. The test files ran one after another, ``make test`` rebuilt everything first, tests simulated the cell again for figures that the sign-off run already has, and inside ``signoff``'s fault check each ``mulcas measure`` ran its 30 decks one at a time, because ``nproc`` answers ``OMP_NUM_THREADS``, which ``signoff`` sets to 1.
     - medium
     - ``tests/all.tcl`` runs the test files in parallel (``MULCAS_JOBS``, else the cores), each in its own scratch and run folder, and prints each file's time. The ngspice runner counts cores with ``OMP_NUM_THREADS`` unset, while each ngspice run keeps one thread. ``make`` builds, signs off and writes the views, and ``make test`` only tests. Tests ``settle-2.1``, ``settle-2.2``, ``noise-2.1``, ``noise-2.2``, ``inl-2.1`` and ``gain-2.1`` read their figures from the sign-off run's bench logs (``mulcas::results::bench``), and ``make-1.1`` takes the device fits of the default build when the supply and follower keys agree.
     - ``bash .ci/run`` on clean clones of commit 70aabd7 with ``PDK`` unset and an empty ``HOME``: 4 min 42 s on 8 cores and 13 min 47 s on 2 cores (``taskset -c 0,1``), 362 passed, 0 failed, SIGNOFF PASS. With the 2 pF sign-off and the sweep added (P5), 8 min 37 s on 8 cores (commit fc462c1) and 24 min 32 s on 2 cores (commit f96d8bb), 402 passed, 0 failed. The fault check of ``signoff`` took 79 s on 8 cores, against 369 s before the core count was mended. The test files took 2 min 6 s on 8 cores, the longest ``settle_bench.test`` (129 s) and ``psrr_bench.test`` (128 s), whose decks are stand-ins that each load the kit's models.
   * - P3
     - The PSRR stretch row (30 dB) stood unmet at 17.91 dB with an analysis alone, which allows no release.
     - low
     - Three attempts within the topology were sized and simulated at all 15 points on the schematic: the gain at the top of its row, an RC filter on RD's supply inside the area and current rows, and M1 at L = 0.5 um with RD/RS = 17. The analysis was corrected: PSRR is G (1 + RD / R_out), so it rises only where a lower R_out lets the gain row hold a larger gm RD. The committed design is kept, for the reasons given in the column amplifier results, Supply rejection.
     - ``studies/psrr/run.sh`` at commit 54ecdcc (``signoff sim`` of every bench on each schematic). Worst PSRR 18.17 dB (gain at RD/RS = 12), 18.66 dB (RD/RS = 13, INL fails), 17.91 dB (RC filter, settling fails) and 20.24 dB (L = 0.5 um, RD/RS = 17), all at ss_rc_low, 85 °C. The row stands in ``signoff/pending`` with the three attempts.
   * - P4
     - A designer could not place the cell from its datasheet: no pins, no bandwidth, load, T_cds, noise band or reset levels, no corner list, no units in the figure columns, a layout picture without labels or scale, and a cell height of 142.765 um against 142.58 um in the LEF, because the hvi layer reaches 0.185 um below the cell's box in Magic. The datasheet named the run by the SHA-256 of an uncommitted build file.
     - medium
     - The datasheet reads the pins from the LEF, the corners from the locked limits and the characteristics from the sign-off run's bench logs, and stops on a missing or non-numeric figure. It names the commit of the views, which ``mulcas views --check`` leaves out of its comparison and says so. ``layout/lef.tcl`` sets ``FIXED_BBOX`` to the GDS box, so SIZE is 19.460 by 142.765 um. The layout picture labels M1, RD, RS, CL, the dummies, the guard ring and the pins over a 10 um scale bar, and the noise density is referred to IN with the CDS band marked.
     - Tests ``datasheet-*`` (bench-log figures missing or garbled, least and greatest in both orders, the LEF reader on garbled forms, the size match just inside and past 0.0005 um, the commit line, the labelled picture against a wrong plan) and ``lef-1.1``, ``lef-1.5`` to ``lef-1.7`` (SIZE equal to the GDS box, each side in both orders, a missing or garbled GDS and no Python). ``signoff run`` passes ``lef`` and ``rebuilt`` with the new LEF.
   * - P5
     - MULCAS wrote designs whose own predictions missed a row. With ``gain 6.6`` it sized and wrote a design whose table predicted a gain of 6.291 and 45.93 uV at ss_rc_low, 85 °C, outside the gain and noise rows, and said nothing. With ``cload 500f`` the rounds alternated between two designs until "sizing did not settle in 10 rounds", naming neither the noise nor the load. A budget below the loop's current with the INL also out of reach named the INL alone, and a specification that conflicts with the limits stopped only after a characterisation of about 107 s.
     - high
     - After the last round ``mulcas size`` evaluates every row that the model predicts (gain window, noise, current, settling, INL, input capacitance) at all 15 points, and writes nothing when one is missed. The stop names every missed row at its worst point with the figure, the limit and the count of points outside, together with the INL aim, the budget, the headroom and the array bound, and for each row that one key decides it names the value that holds it, found by trial sizings. A round that gives the sizes of an earlier round ends the rounds as a cycle, of which the first design that holds every row is kept, or else every design is named. ``mulcas characterise`` checks the specification against the limits before it simulates.
     - Tests ``size-8.1`` (each row just inside and just past its limit), ``size-8.2`` (two rows missed, whichever point comes first), ``size-8.3`` and ``size-8.4`` (the text of a miss, a table without a figure), ``size-8.5`` and ``size-8.6`` (a cycle of two designs of which one holds every row, in both orders, and one of which none does), ``size-9.1`` to ``size-9.3`` (``gain 6.6``, ``cload 500f``, and a budget and INL named together), ``cli-2.3`` (exit 1 and the build folder unchanged), ``cli-2.4`` (``gain 6`` stops in ``mulcas characterise`` without a simulation), and ``sweep.test`` (14 files over loads of 0.5 to 4 pF, gains of 6.6 to 9.4, CDS intervals of 2 to 8 us, ranges of 30 to 120 mV and budgets of 3 to 8 uA: 5 size with every row held, 9 stop naming the rows expected). ``make sweep`` draws the files that size and judges them on their extracted layouts, and ``doc/sweep.md`` gives its table. A copied specification once fell back to 5 fF of wiring and none to IN, so the 2 pF file of the sweep sized for under 1 pF of input capacitance and its extracted layout gave 1.218 pF. A build without its own wiring file now takes the default layout's, and the same file then sized for 0.967 pF and gave 1.011 pF, because the cap on the input capacitance keeps no share for the wiring of another load. That miss stands in ``signoff/pending``.
   * - P6
     - Every file of ``lib/mulcas/`` was the column amplifier's, so a second block had no place of its own, and a specification file could not say which block it specified. Every step of the Makefile depended on every library file, so a change to the datasheet code sized, drew and signed off the amplifier again. The layout generator was one script of about 430 lines that read globals, the sizing passed positional lists whose names (``context``, ``worst``, ``share``) meant two or three things, and the datasheet writer was one file of 1370 lines.
     - medium
     - Shared code stays in ``lib/mulcas/`` and names no block. The column amplifier moved to ``lib/mulcas/column_amp/``, with its specification keys in ``block.tcl``. The first key of a specification, ``block``, names the block, and the command line runs that block's step. Each Makefile step depends on the files it reads. The layout generator draws in named steps that take the sizes and the positions of earlier steps, the sizing steps pass named dicts, and the datasheet writer is split into shared tables and pictures and the amplifier's own text. Kit facts are kept once, in ``lib/mulcas/kit.tcl``. The sizes of the default build are committed as ``cells/column_amp.sizes.tcl``.
     - Tests ``spec-3.1`` to ``spec-3.8`` (a missing, unknown, repeated or late block key, each with the file and line), ``cli-4.1`` to ``cli-4.3`` (dispatch, a step the block lacks, a sweep folder of mixed blocks), ``cli-5.1`` to ``cli-5.4`` (the comparison of saved sizes in both orders, a changed, missing or garbled committed file, and ``make check-sizes`` on the default build), ``make-3.1`` to ``make-3.4`` (the steps that a change to the datasheet code, the drawing helpers, the sizing and a bench each redo, from ``make -n -W``), ``sizes-1.1`` to ``sizes-1.5`` (the generator's size check at and just past each kit limit), ``size-3.2``, ``size-4.11``, ``size-4.12`` and ``size-5.7`` to ``size-5.10`` (the named results of the sizing steps, each just inside and just past its limit, worst figures in both orders), ``size-7.6`` (the round prints what the linearity step tried before a model error stops it), ``datasheet-11.1`` and ``xor-1.0`` to ``xor-1.6``. ``mulcas size`` prints the same text before and after, and writes the same sizes for both builds and the 14 files of the sweep. The GDS of the default and the 2 pF build XOR to no difference on all 28 layers against the GDS built from commit 882b8fc (``layout/gds_xor.py``), and so does each of the five layout faults. At the kit's least finger width of 0.42 um the size check passes but the generator finds no stripes and stops. That case is listed as miss ``sizes-1.6``, because the sizing gives fingers of 28 to 37 um.
   * - P7
     - The bias cell's bare pfet copies sat at unequal V_SD (the kit's pfet_g5v0d10v5 moves about 5% a volt at 28 nA whatever its length), and the difference changed with temperature, so I_ref left the pnp pair's delta V_BE by −4% at −40 °C and +2% at 85 °C. The sinks then drew 1.775 uA at ff, 85 °C on the schematic, 3% over the sizing's 1.721 uA, and 2.061 uA with the resistor drift by hand, over the 2 uA that the sizing budgets (sign-off run of commit 8b695da).
     - high
     - Every pfet copy (MP1 to MP4) sits under a cascode (MQ1 to MQ4) on one gate PC from a long diode on a copy of I_ref, and the start-up pulls PC down with PG. The bias bench prints ``core_pct``, the voltage across R against the pair's delta V_BE.
     - In the CI run of commit 77f3e1e ``core_pct`` lies within 0.3% at all nine points, and the own row ``current_corners`` gives 1.715 uA at ff, 85 °C against 1.721 uA predicted (1.991 uA with the drift by hand). Test ``shaper_bench-2.2`` holds ``core_pct`` of a stand-in at zero.
   * - P8
     - MR's resistance read from the admittance of IN at 1 Hz depended on how ngspice found the operating point: IN, held by a gigaohm, settles only within the solver's voltage tolerance of VDD (0.83 mV off at tt, 27 °C), and BSIM4's conductance at zero drain bias differs on the two sides of it, so R_r came out 0.955 GOhm after gmin stepping and 1.216 GOhm after source stepping in hand runs of the same deck.
     - medium
     - The bias and noise benches take MR's resistance as the chord over a tenth of U_T either side of IN's level, with the solver's relative tolerance at 1e-6 for those two operating points.
     - In the CI run of commit 77f3e1e both benches give 0.982 GOhm at tt, 27 °C against 1.000 GOhm predicted. Test ``shaper_bench-4.3`` (the noise bench's resistor equals the bias bench's R_r within 0.1%), ``shaper_bench-2.1`` (a stand-in's 1 GOhm).
   * - P9
     - A first direct Newton step of the operating point can put a large voltage across a res_xhigh_po body in the reference, whose voltage coefficient then overflows: ngspice prints an error and goes on, and ``signoff`` voids the run (the shaper bench at ss, 27 °C and at ss, 85 °C). Source stepping, tried as a cure in hand runs, ended in the bias bench at ff, −40 °C at a state with every node of the bias cell near or below 0 V.
     - medium
     - Every buffer-shaper bench starts its operating points with gmin stepping (``.option noopiter``).
     - In the CI run of commit 77f3e1e the shaper and bias benches ran at all nine points of the sign-off run, and all four benches at tt, 27 °C in ``mulcas measure``, with no error line. Tests ``shaper_bench-1.1`` to ``shaper_bench-4.3`` run the same benches on stand-ins and on the block.
   * - P10
     - The first layout of ``buffer_shaper`` gave f_hp 149.8 kHz and f_lp 1522 kHz after extraction against 159.9 kHz and 1594 kHz on the schematic, because Magic's extraction puts the top plate's metal 4 over the bottom plate's metal 3 between a MiM's plates beside the device (9.3 fF across CHP, 46 fF across CLP). One RHP unit shorted then raised f_hp to 185.2 kHz only, inside the 192 kHz limit, so the planted fault could not be caught.
     - high
     - The sizing counts each MiM's plate coupling from the tech file's metal 4 over metal 3 coefficients and the generator's top plate (``::mulcas::kit::mim_coupling``, 10.19 fF for CHP and 46.16 fF for CLP) in both corners, so the drawn block is sized for 160 kHz and 1.6 MHz, and the schematic alone reads higher (167.7 kHz and 1670 kHz). ``mulcas measure`` compares the schematic predictions with the schematic and prints the drawn block's. The OUT track ends at CLP's stack instead of the cell's edge.
     - The CI run of commit 60990a0: 157.1 kHz and 1595.7 kHz on the extracted block with the schematic bias against 160.0 kHz and 1603 kHz predicted; with one unit shorted, 194.4 kHz, and the ``rhp_unit_shorted`` ``[[fault]]`` is caught by ``spec:highpass``. Test ``shaper_input-1.4`` (the coupling of a 9.85 um MiM against a hand value), ``shaper_input-1.3`` (a tech file without the coefficients stops).
   * - P11
     - The first layout placed MR in its own guarded n-well outside the row's ring, so IN ran 6.11 um of metal 1 across two rings and C_in extracted at 5.755 fF, over the 5.4 fF row.
     - high
     - MR sits inside the row's ring beside MSF, with its drain stripe level with MSF's gate contact, in an n-well that an n+ tap beyond its source ties, so IN is 2.54 um of straight metal 1. The gap between MSF's diffusion and MR's n-well (1.2 um) is the least that keeps the two hvi regions 0.7 um apart.
     - The CI run of commit 60990a0: C_in 5.344 fF extracted. Tests ``shaper_layout-1.1`` to ``shaper_layout-1.4`` (the drawn devices against the sizes, the route, an even unit count, DRC and LVS of both).
   * - P12
     - Documents called the bias cell's first 90% crossing a start-up time, and omitted that column amplifier rows carry only CL on OUT.
     - medium
     - Both reworded in results, README and datasheet generator.
     - ``cli-3.1`` covers the datasheet, no test the rest.
