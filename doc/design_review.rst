Design review
=============

The plan was reviewed before design by readers who had no part in it, working
concrete cases by hand. A second reading of the plan added the cases S1 to S4.
Each finding below names the fix and the run that covers it.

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
       tref recharges the gates when EN rises. The auxiliary pair is 0.25 of
       the primary.
     - startup bench in bands 0 and 15 at every corner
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
     - logic bench, not built yet (listed in ``signoff/pending``)
   * - R6
     - BAND_OVR raised mid-search, or TARGET changing on a sampling edge,
       corrupts the search.
     - medium
     - BAND_OVR is synchronised and aborts any search. TARGET is taken when
       two successive samples agree, and a change restarts the search.
     - logic bench, not built yet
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
     - The lines from the bias mirror to the DAC and V2I are RC filtered
       (about 2 MHz). The model's estimate will add the tail-current term.
     - model bench, not built yet
   * - S1
     - Coverage, overlap and monotonic bands are judged on the schematic ring
       only. Layout capacitance 10% above the estimate would miss band_high
       while every row passes.
     - high
     - Once athring_ring_core is drawn, bands, band_steps and the model's block
       simulations instantiate its extracted netlist inside the VCO at every
       corner, and their figures are labelled extracted.
     - not built yet (listed in ``signoff/pending``)
   * - S2
     - The first search trial counts before the loop filter has brought
       VCTRL to 0.9 V, keeps a wrong top bit and ends outside 0.7 to 1.1 V.
     - high
     - The search waits 100 reference cycles (4 us) with CAL_BUSY high and
       band 1000 before its first count. VCTRL must be within 10 mV of 0.9 V
       by then (port table in the README). The search takes at most 14.2 us.
     - logic bench, not built yet; the first count's start is printed by the
       logic's own testbench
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
     - The band and tuning currents settle within 1% in under 1.1 us at every
       corner, inside the search's 4 us initial wait. The README states that
       IBIAS must flow for 4 us before RST_N is released or EN rises, which
       that wait provides.
     - project row bias_settle at every corner
