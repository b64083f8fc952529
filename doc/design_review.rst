Design review
=============

This table keeps every finding against the MULCAS plan with the case that fails, its severity, the fix that the project carries, and the test or run that covers it. Findings 1 to 8 are those of the Design review of the architecture. Finding 9 is case 1 of the second review of the plan. Where a covering test belongs to a part that is not built yet, the row says so, and the part stands in ``signoff/pending``.

The figures quoted below come from the run described under each row: ``make`` followed by ``signoff run signoff/column_amp.toml`` on the layout drawn from the committed sizes, or from a transient of the netlist that run extracted.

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
     - Tests ``size-1.1`` (slowest pick with unequal values in both orders), ``size-7.1`` (the slowest point is an RC-high one), ``kit-1.1`` to ``kit-1.4`` (kit values against a hand calculation and ngspice). A transient of the extracted netlist settled within 1% of a 100 mV step in 3.58 us at ff_rc_high, 85 °C and 3.47 us at ss_rc_high, 85 °C, and the gain bench gave f3db = 205.2 kHz at ff_rc_high, 85 °C against 203.3 kHz from the sizing. The settle bench and its ``signoff`` row come with the benches part and are not written yet.
   * - 2
     - The "CL taken in fF" fault, planted in the spec reader, feeds 1 fF to both the equations and the netlist, so every comparison agrees, and the sizing runs away.
     - high
     - The reader needs a suffix on every load, current, time and length. The bench parameter file carries the specification's own load text (``.param cload_spec=1p``), and the gain bench prints it beside ``cout_pf``. Every derived size is bounded.
     - Tests ``spec-1.2`` (``cload 1000f`` is 1e-12 F), ``spec-2.1`` (``cload 1`` fails), ``spec-2.2`` (``cload 1 pF`` fails), ``netlist-1.2`` (the load text reaches the bench unchanged), ``size-3.1``, ``size-7.2`` and ``size-7.3`` (bounds). The ``[[fault]]`` that plants the slip in the equations needs ``mulcas measure``, which comes with the noise model, and is not written yet.
   * - 3
     - A rule that only asks for a closed p+ ring around M1 passes on the body ring that the kit's generator draws, so it cannot see a deleted guard ring.
     - high
     - The layout draws the guard ring as the plan defines it: a 0.6 um p+ tap ring wholly outside the deep n-well, enclosing the n-well ring, contacted to metal 1 and labelled VSS. The body ring stays on S.
     - ``signoff run``: DRC and LVS pass with the body on S. The KLayout rule script that checks exactly this ring, its tests (body ring alone, guard ring alone, ring with a gap, ring on another net, missing GDS) and the guard-ring ``[[fault]]`` come with the layout faults and are not written yet.
   * - 4
     - The buffer-shaper's f_lp, sized on gate gm alone, lands at 1.9 to 2.1 MHz against a 1.92 MHz maximum.
     - high
     - Size on gm + gmb + gds of follower and sink against C_lp plus the node.
     - The buffer-shaper is not built yet. Its low-pass section bench will compare MULCAS's prediction within 10%.
   * - 5
     - Two mirrored 1 uA sinks put the buffer-shaper current at 2.05 to 2.2 uA against 2 uA.
     - high
     - Bias each branch near 0.9 uA with the sinks as built, and print the budget and its margin.
     - The buffer-shaper is not built yet. Its bench's ``idd_ua`` at tt will cover it.
   * - 6
     - A square 1 pF MIM is 22.2 um wide and does not fit the 20 um column.
     - medium
     - CL is a rectangle. The kit's MIM generator adds a 1.86 um bottom-plate strip beside the MIM, so MULCAS takes the width as the cell width less that strip and 0.25 um each side, 17.6 um, and the length from the kit's model (28.02 um for 1.00 pF at tt).
     - Test ``size-4.1`` (CL is 1 pF within 1% inside the width bound). ``signoff run``: the width row is met at 19.46 um.
   * - 7
     - A 1 GOhm PTAT reset needs 26 pA and an unbuildable resistor.
     - medium
     - Run the PTAT near 26 nA with about 2 MOhm, scale the reset pfet 1000:1, add a start-up path, report at gmin 1e-12 and 1e-15.
     - The buffer-shaper is not built yet. Its DC bench will print I_ref and R_r against U_T / I_ref.
   * - 8
     - ``signoff`` fails every buffer-shaper row while the block has no layout.
     - medium
     - Keep the three rows in ``signoff/pending`` until the layout exists, while their schematic items pass.
     - ``signoff/pending`` holds the three rows. ``signoff/buffer_shaper.toml`` is not written yet.
   * - 9
     - V_sf was a free sizing result, so the benches could force a reset point that no pixel follower reaches, and V_sf could even be negative.
     - high
     - V_sf is no longer an output. The specification names the pixel follower (``sf_width``, ``sf_length``, ``sf_current``), MULCAS simulates it at every corner and temperature and solves the reset current from the loop OUT − V_sf = V_GS + I·RS, and the gain bench closes the same loop through the same follower before it holds IN.
     - Tests ``size-5.1`` (the loop closes within 1 uV), ``size-5.2`` (a larger drop gives less current), ``size-5.3`` (a loop without a solution fails). Two rows of ``signoff/column_amp.toml`` keep the case at all 15 points: ``follower_drop`` (V_sf of the simulated follower between 0.5 and 1.5 V, met from 0.78 to 1.12 V) and ``reset_hold`` (OUT moves by less than 1 mV when IN is held at the loop's level, met within 0.05 mV). The gain bench found V_sf = 0.945 V and 2.83 uA at tt, 27 °C on the extracted netlist, against 0.943 V and 2.85 uA from the sizing.
