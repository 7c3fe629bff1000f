Design review
=============

The plan was reviewed before design by readers who had no part in it, working
concrete cases by hand. A second reading of the plan added the cases S1 to S4.
A second round, P1 to P5, read the plan's sections on the ring core layout,
the model, the logic bench and flow, and the faults against the landed band
tables. A third round, D1 to D5 and T1 to T5, read the built design and the
plan for power-down, power and the tail regulator. A fourth round, L1 to L4
and M1 to M5, read power-down and the search on transistors as built, and
the plan for the drawn VCO and the modes. Each finding below names the fix
and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Band 0 at 0.5 V runs near 0.4 GHz at ss_100C_1v71, so a short run
       started 1 mV apart has no settled period for band_low, overlap, duty or
       power.
     - high
     - Frequency, duty and power runs start from a full-swing running-ring
       pattern, skip two periods, and measure at least four whole full-swing
       periods once two successive two-period spans agree within 0.2%.
       Fewer periods fail the run. Only startup starts 1 mV apart.
     - bands, band_steps, kvco, duty and power benches; the tests of the
       period measurement in ``tests/test_measure.py``
   * - R2
     - Turning the whole bias chain off with EN made start-up about 23 ns at
       ss_000C_1v71 in band 0, and a strong auxiliary path slows growth.
     - high
     - EN only switches the tail gates, which it clamps to VSS, while tref,
       bias, DAC and V2I stay at their operating point, and a reservoir on
       tref recharges the gates when EN rises. The auxiliary pair is 0.2 of
       the primary.
     - startup bench in bands 0 and 15 at every corner, on the extracted
       core, and core_startup on the drawn core alone
   * - R3
     - Frequency taken as proportional to tail current misses band_high and
       the calibration at slow-hot.
     - high
     - DAC base and step were set from the measured frequency against tail
       current at three corners (``make sweep``, plotted in
       ``doc/tail_sweep.png``), aiming at f(15, 1.1 V, ss_100C_1v71) of at
       least 1.42 GHz and f(0, 0.7 V, ff_000C_1v89) of at most 0.81 GHz.
     - bands and band_steps at every corner
   * - R4
     - A top bench that ends before the first band change, or a reversed BAND
       bus, still divides by 16, so the main rows pass.
     - medium
     - The top bench releases reset under override in band 0111, then drops
       the override so the search applies 1000. main_band holds the rise in
       frequency.
     - top bench, rows main_typical, main and main_band
   * - R5
     - A search hangs when DIV_OUT stops, EN falling mid-count freezes the
       handshake, and RST_N released before EN rises starts no search.
     - medium
     - EN is synchronised, EN rising starts a search, EN falling aborts it, a
       trial with no count 16 cycles after the gate closes aborts with
       CAL_FAIL, and the counter is cleared while the gate is closed.
     - logic bench sequences: EN low in a count window, EN raised after
       reset release, DIV_OUT held still (CAL_FAIL 16 reference cycles after
       the gate closes)
   * - R6
     - BAND_OVR raised mid-search, or TARGET changing on a sampling edge,
       corrupts the search.
     - medium
     - BAND_OVR is synchronised and aborts any search. TARGET is taken when
       two successive samples agree, and a change restarts the search.
     - logic bench sequences: BAND_OVR toggled mid-search, TARGET changed
       on a sampling edge and after CAL_DONE
   * - R7
     - The CPU budget missed the extracted core and the core's own
       configuration, about 39 minutes against 30.
     - medium
     - Each bench loops its codes inside one ngspice run per corner, and runs
       last a few periods. Core-seconds per simulated ns are recorded in the
       README.
     - CI wall time in the README
   * - R8
     - Mirror noise reaches all three tails with a gain of 4, near
       -81 dBc/Hz at 1 MHz.
     - medium (stretch row)
     - The lines from the bias mirror to the DAC and V2I are RC filtered,
       with the pole lowered from about 2 MHz to about 0.5 MHz (3.9 pF), which
       gains 1.5 dB and slows the bias settling to 3.1 us at ss_100C_1v71.
       The estimate's tail term is dominated by the flicker noise of the tail
       array's own reference diode, which no filter reaches, so the stretch
       row stays unmet near -77 dBc/Hz.
     - model bench, which prints the ring term, the tail term and their sum
       at every corner; bias_settle at every corner
   * - S1
     - Coverage, overlap and monotonic bands are judged on the schematic ring
       only. Layout capacitance 10% above the estimate would miss band_high
       while every row passes.
     - high
     - athring_ring_core is drawn, and every transistor bench instantiates
       its extracted netlist inside the VCO at every corner, with mismatch.
       The figures are labelled extracted. The model's block simulations do
       the same.
     - bands, band_steps, kvco, startup, duty, power and top on the extracted
       core; ``make margin`` for 15 fF more on every ring node
   * - S2
     - The first search trial counts before the loop filter has brought
       VCTRL to 0.9 V, keeps a wrong top bit and ends outside 0.7 to 1.1 V.
     - high
     - The search waits 100 reference cycles (4 us) with CAL_BUSY high and
       band 1000 before its first count. VCTRL must be within 10 mV of 0.9 V
       by then (port table in the README). The RTL bounds a search at 355
       reference cycles (14.2 us), with every reply at its 16-cycle limit. The
       model's worst over the four corners and every count phase is 12.4 us
       (row cal_time), which is the figure the README and datasheet quote.
     - logic bench sequence that checks the first count starts 100
       reference cycles after CAL_BUSY rises
   * - S3
     - No bench checks the prescaler at the top of the band at the slow
       corners.
     - medium
     - bands runs athring_vco with athring_tspc_div16 in band 15 at 1.3 V from a running ring
       at every corner.
     - project row prescaler_band15
   * - S4
     - A search started together with IBIAS counts before the filtered bias
       lines settle.
     - medium
     - The band and tuning currents settle within 1% in under 3.2 us at every
       corner with the slower bias filter, inside the search's 4 us initial
       wait, so IBIAS and EN may rise together, as the README's port table
       states.
     - project row bias_settle at every corner
   * - P1
     - Kvco in the top bands at ss_000C_1v71 is about 0.15 GHz/V. Half a band
       step plus one count then needs 0.23 V of VCTRL against the 0.2 V
       window, so a target can be placed outside 0.7 to 1.1 V once extraction
       moves the bands.
     - high
     - The model's calibration takes every count one low and one high, and
       aims at a final VCTRL of 0.75 to 1.05 V at every corner. Where it is
       missed, the V2I gain is raised at the slow corners, or the bracketing
       bands are recounted with a 64-cycle window.
     - model rows cal_targets, cal_vctrl_low and cal_vctrl_high on the
       extracted core at every corner. The final VCTRL lies within 0.75 to
       1.05 V at every corner, so neither fix was needed.
   * - P2
     - One DAC unit missing from the MSB only repeats a band, so every target
       is still placed and the model, which shares the fault, still matches.
       That planted fault catches nothing.
     - high
     - The fault that must move a model figure is confirmed outside CI to
       fail a model row before it is committed. BAND[2] and BAND[3] swapped at
       the DAC, or the V2I degeneration resistor four times too long, are the
       candidates.
     - ``tests/faults/v2i_resistor_four_times.patch``, run once outside CI
       at tt_025C_1v80 and ss_000C_1v71 (9 and 11 of 21 targets placed),
       then by signoff on cal_targets. model_fit still held under it, as the
       finding predicts.
   * - P3
     - Listing the ring core in place of its leaves voids bias_settle and the
       .noise of one delay cell, and a deck that still includes the
       hand-written core may simulate the schematic under an extracted label.
     - high
     - The models configuration lists athring_ring_core with its layout and
       keeps athring_delay_cell and athring_tail_array listed for the block
       benches. No deck includes the hand-written core, and the netlist of
       one extracted run was read to see the extracted core in it.
     - bias_settle at every corner, and the run netlist of bands (README)
   * - P4
     - Removing every estimated load once the core is extracted leaves 3 to
       12 fF per ring node unmodelled on the routes to the buffer and
       dummies, against a band_high margin of about 5%.
     - medium
     - Estimated loads stay on the port nets' runs outside the core (5 fF on
       each ring node, 10 fF on tref) in ``spice/athring_vco.spice``, and
       band_high is shown to hold with 15 fF more on every ring node.
     - bands at ss_000C_1v71 on the extracted core, and ``make margin``
   * - P5
     - With only the typical band table, the logic bench never runs the
       all-rejected and all-kept branches, counter saturation or a tie, and
       one expected band in five is wrong because the count phase decides.
     - medium
     - The logic bench uses tables for all four corners and edge tables,
       accepts any band that the model's search allows over both count
       phases, and runs each target at two start phases. The flow's SDC
       declares REF_CLK and DIV_OUT asynchronous.
     - logic bench on the four corner tables from the model and the four
       edge tables, every target at two start phases; flow setup and hold
       slack with the asynchronous clock groups

Third round: the built design, and the plan for power-down, power and the tail regulator
-----------------------------------------------------------------------------------------

A reader who had no part in the design read the landed netlists, the drawn
core's script and extraction, the benches and the RTL, and ran probe decks at
one corner at a time (D1 to D5). A second reader worked the plan's new sections
on power-down, power and the tail regulator by hand (T1 to T5). T1 to T5
are met by the regulator as built and drawn with the core.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Removing IBIAS does not power the IP down: the self-biased first
       inverters of the buffer and both dummies sit at their trip point with
       or without bias, 0.589 mA at tt_025C_1v80.
     - high
     - A PD input powers every block down: the bias mirror opens its input
       branch and parks IBIAS at VSS, vbn goes to VSS and vbp and vbpc to
       VDD, EN and not PD (a kit and2b cell outside the drawn core) clamps
       the tails, the buffer's and dummies' feedback opens with pp and pn
       parked high and footers opening the cross-coupled pair, every TSPC
       stage holds qb high and a NOR holds DIV_OUT low, and the band search
       stops REF_CLK at a kit clock gate and holds itself in reset. The
       transistors draw 0.03 to 0.11 uA with PD high
     - project rows pd_current, pd_wake, pd_wake_clock and pd_wake_latch at
       every corner; the logic bench's PD sequences and reset test
   * - D2
     - The power row takes only the transistors, while the band search keeps
       its counter domain clocking after CAL_DONE, so the IP's total is about
       5.9 to 6.2 mW against 6 mW.
     - high
     - The counter domain runs on a kit clock gate (sky130_fd_sc_hd__dlclkp_1)
       only from the start of a search until its handshake has been quiet for
       four reference cycles, and REF_CLK is gated while PD is high. The power
       bench adds the band search after CAL_DONE to the transistors: its gate
       netlist from Yosys, with activity from Icarus and power from OpenSTA at
       the tt Liberty. The preferred route, the gate netlist on the kit's
       transistors in ngspice, ran at about 3.5 core-seconds per simulated ns,
       so a search to CAL_DONE there would cost over an hour.
     - locked row power at tt_025C_1v80, which prints the transistors, the
       logic and the split by block
   * - D3
     - The top bench ends long before the first count, so DIV_OUT's
       synchroniser, the count, the acknowledge and the bridge's threshold
       never run on transistors.
     - high
     - The bench ``search`` runs the RTL in d_cosim against the VCO with the
       extracted core from reset release through the first whole trial, with
       a 100 MHz reference and TARGET 12 (the search is ratiometric). Its
       count must lie within one of the model's prediction. ``make search``
       runs the whole search at 25 MHz for TARGET 48 at the four corners.
     - project row search_count at tt_025C_1v80; ``make search``, recorded in
       the README
   * - D4
     - The bias mirror's copy Mn2 has 13 mV of Vds above Vdsat at
       ss_000C_1v71 and carries 18.71 uA in place of 20.00 uA, so every DAC
       and V2I current is 6.4% low there.
     - medium
     - An NMOS cascode on the copy holds Mn2 at Mn1's Vds, the mirror devices
       are W=8 with W=32 cascodes, and the PMOS branch's cascode resistor is
       gone: vbpc comes from the branch's own gate line through low-Vt
       cascodes in the DAC and V2I. The copy is within 0.13% of IBIAS, with
       at least 81 mV of headroom at the four corners
     - project rows bias_copy and bias_headroom at every corner (DC bench of
       the bias mirror loaded as in the VCO); the four crossings were run once on a scratch configuration
       (at least 64 mV, within 0.11%), and the rows join ``make crossings``
   * - D5
     - The ring bus's order p1 n1 p2 n2 p3 n3 gives p and n of a stage
       different neighbours (n1 to p2 5.77 fF against p1 to n2 3.66 fF).
     - medium
     - Drawn and not landed. A vss shield on both sides of every stage pair
       (vss p1 n1 vss p2 n2 vss p3 n3 vss at 1.3 um), with the rows' straps
       and gate lines set per net, brought every difference within 0.217 fF
       and moved the duty mean by 0.04% or less, so the skew was not what
       set it. It also slowed start-up in band 0 at ff_100C_1v71 from 19.6
       to 22.0 ns, past 20 ns, so the core keeps its bus. The tail
       regulator has since brought that start-up to 14.1 ns (T4), and the
       shielded bus waits to be brought back and checked on its own.
       bus_symmetry stands open at 2.18 fF
     - project row bus_symmetry from the extracted core; duty at every
       corner with either bus (48.32 to 49.00%, within 0.04% of each other);
       startup_time_fast_hot
   * - T1
     - With the reservoir on tref, the regulator's loop has two slow nodes
       and 0 to 15 degrees of phase margin.
     - high
     - The reservoir (0.17 pF) sits on the gate line, and a 0.8 pF Miller
       capacitor with about 4 kOhm in series runs from the gate line to tref.
       The replica reaches the amplifier through a 2 MHz filter, because its
       own path around the amplifier is positive feedback and cost all the
       margin in band 0. The loop is probed at the amplifier's output, which
       leaves the core as its own port (aout) for that.
     - locked row reg_phase_margin at bands 0 and 15, every corner, on the
       extracted core (bench regulator, double injection)
   * - T2
     - The V2I current reaches the tails through the regulator's loop, so a
       closed-loop bandwidth below 1 MHz puts a pole inside the PLL's loop.
     - high
     - The loop crosses over at 41 to 117 MHz. The EN switch is twice as wide,
       because its resistance against the tail gates added 3 degrees in band
       15 at ss_000C_1v71.
     - project row tuning_lag at bands 0 and 15, every corner (bench
       regulator)
   * - T3
     - An NMOS input pair drops out at the replica's low tail node (about
       0.3 V in band 15 at ss_000C_1v71).
     - high
     - A low-Vt PMOS pair with a long NMOS mirror, so that the mirror sits
       mid-range and the systematic offset stays small. When the gate line
       starts from 0 V, tref sits at VDD and the replica above the pair's
       range, so a small NMOS gated by tref passes the amplifier's tail
       current to the gate line until the loop takes over.
     - project row reg_error at bands 0 and 15, every corner, and at the
       fast-hot crossing (reg_error_fast_hot)
   * - T4
     - EN rising shares the gate line's charge with 12 tail gates at 0 V, and
       start-up in band 0 at the fast-hot crossing has 0.75 ns to spare.
     - high
     - The amplifier's tail is 80 uA, twice band 0's I_ref. The zero
       resistor keeps the gate line's dip off tref, where through the Miller
       capacitor it had turned the amplifier the wrong way. Start-up is at
       most 12.3 ns at the four corners and 14.1 ns at ff_100C_1v71
     - startup, core_startup, the fast-hot crossing's rows, and the project
       rows startup_aim and startup_aim_fast_hot (at most 15 ns)
   * - T5
     - A search trial on transistors costs about 42 core-minutes at 25 MHz,
       and reg_settle with the ring running about 4.5 us a case, which would
       take CI to about 560 core-minutes.
     - high
     - CI's search case runs at tt with a 100 MHz reference and TARGET 12
       (about 14 core-minutes); the whole search at every corner is
       ``make search``. The regulator's bench holds every stage at its DC
       point with 1 Ohm across p and n, so each run takes seconds.
     - CI wall time and core-minutes, recorded in the README

Fourth round: power-down and the search as built, and the plan for the drawn VCO
--------------------------------------------------------------------------------

A reader who had no part in the design read the landed power-down and search
benches and ran short probes (L1 to L4). A second reader worked the plan's
sections on the drawn VCO and the modes by hand (M1 to M5). The tail regulator
came first in the plan, so these findings are answered by the stages after it,
as the last column says. None is built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With PD high and IBIAS still driven, the mirror holds the IBIAS pin at
       VSS, so a PMOS bias source keeps its 20 uA flowing, which pd_current
       can't see.
     - high
     - Under PD the IBIAS pin goes to VDD or opens, and the PD benches feed
       IBIAS from a PMOS mirror on the IP's supply.
     - pd_current at every corner, in the stage after the tail regulator
   * - L2
     - pd_current runs at no fast-hot corner, and the logic's current under PD
       was taken with a DIV_OUT clock that PD holds still.
     - medium
     - pd_current at ff_100C_1v89 as well, with the logic's current from its
       gate netlist and only REF_CLK defined.
     - pd_current on a configuration of its own, and a planted fault that
       removes the reference clock gate, in the stage after the tail
       regulator
   * - L3
     - search_count passes by quantisation, so a DIV_OUT edge lost at the
       synchroniser still passes in most phases.
     - medium
     - The RTL's count must equal the DIV_OUT edges counted from the waveform
       inside the gate.
     - search at tt, in the stage after the tail regulator
   * - L4
     - dummy_load holds only at the corners it was tuned on (0.567 fF at tt,
       0 C, 1.89 V).
     - low
     - Copies of the buffer's second inverters on each dummy, the pair back
       at W=12.
     - input_load at every corner and crossing, in the stage after the tail
       regulator
   * - M1
     - Drawn routes replace the 5 fF estimate that the fast-hot start-up was
       met with.
     - high
     - Each ring node's route and input-stage wiring at most 5 fF, unless
       start-up is first at most 15 ns at every crossing. The regulator has
       brought it to 14.1 ns at ff_100C_1v71 (startup_aim_fast_hot).
     - vco_startup on the extracted macro, when the VCO is drawn
   * - M2
     - The model and the power bench lose their route loads when the
       estimates leave the VCO level.
     - high
     - A generated include of each port net's route capacitance from the
       macro's extraction.
     - model rows at every corner, when the VCO is drawn
   * - M3
     - Every finger extracted as a device pushes CI past its budget.
     - high
     - Core-seconds per simulated ns of the extracted macro measured before
       it is listed, merged fingers where needed, configurations side by
       side. ``make check`` now runs the configurations side by side.
     - CI wall time and core-minutes, when the clock path is drawn
   * - M4
     - With capacitance-only extraction a leaf's DC row can't fail on a bad
       layout.
     - medium
     - Each leaf's own row is a figure its drawn wiring can move.
     - each leaf's configuration, when the clock path and the bias blocks
       are drawn
   * - M5
     - Window thresholds from a ladder on VDD flag a locked loop at 100 C.
     - medium
     - Thresholds that don't follow VDD, with rows at 3 sigma of offset.
     - the monitor's rows, with the modes
   * - V1
     - The behavioural view's band grid predated the bias repair and the
       tail regulator, up to 4% off the model.
     - medium
     - Grid remade from the current model run, which its header names.
     - ``make grid-check`` at the end of ``make check``
   * - V2
     - A band searched at ss_000C_1v71 can need VCTRL above 1.3 V when hot,
       and one searched hot can miss its target when cold.
     - medium
     - Documents ask for a new search after a large temperature change.
     - README and datasheet
