Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the requirements and the plan. Each finding below is a case that fails the plan as first written. A second reading of the plan later added case S1. No limit was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R0
     - ``res_xhigh_po`` gives 147.3 kOhm at 0, 27 and 85 C in ngspice against about -2500 ppm/K on the kit's card, so every drift figure would be about 20 mV better than silicon.
     - serious
     - The PTAT resistor is ``res_high_po``, whose coefficient and thermal noise simulate.
     - resistor bench at every corner, rows resistor_tc (+529 ppm/K) and resistor_noise (1.00 of 4kTR), and vref_drift
   * - R1
     - READY at 3.25 us with a 3.0 us slow-corner wake left 7% margin, so a 3.3 us wake would pass the 5 us row and fail every wake of a frame.
     - serious
     - The wake is budgeted against READY. The frame row tracks the error from READY to the next power-down, and wake and frame use one wake_cycles (40) at every corner.
     - frame_ready at every corner, 1.08 mV at slow
   * - R2
     - At ss, 1.62 V, 0 C a pfet_01v8 needs 1.23 V of VSG at 1 uA, so PG must reach about 0.3 V, which a five-transistor op-amp output cannot.
     - serious
     - The core op-amp drives PG from an nfet common-source stage, its loads are pfet_01v8_lvt, and every stack keeps 0.1 V of VDS.
     - dc bench prints each stack's VDS, row stack_vds (least 203 mV at slow, 150 mV at fast)
   * - R3
     - At the slow corner a pfet_01v8 load puts the follower's diode node near its tail, and the boosted pair leaves saturation.
     - serious
     - The follower's load is pfet_01v8_lvt, and the boosted tail is checked at the slow corner.
     - wake bench prints the tail's VDS during boost, row boost_tail_vds (120 mV at slow)
   * - R4
     - 360 squares of ``res_high_po`` make 118 to 127 kOhm, so the current is 0.85 to 0.91 uA and the drift tilts by 3 to 6 mV.
     - moderate
     - Sized from the card to 107 kOhm at 27 C (eight segments of 0.69 by 27.3 um).
     - resistor bench, 107.07 kOhm at typ
   * - R5
     - The 8x branch's drain follows VA while the copy's drain sits at VREF, and a short channel tilts the copy ratio over temperature.
     - moderate
     - Mirror and copy devices are 4 um long.
     - vref_drift (3.25 mV worst). The model's copy-ratio bench is not built yet.
   * - R6
     - BOOST falling on the READY edge put the follower's tail step into the first conversion.
     - moderate
     - READY rises 8 cycles after BOOST falls. The follower's boost current also fades over about a microsecond instead of stepping.
     - frame_ready. The sequencer's own bench is not built yet.
   * - R7
     - ``wake_cycles`` changing inside the load edge's window can load 0, and READY then comes 100 ns after release.
     - moderate
     - ``wake_cycles`` must be static from two cycles before PD falls until READY.
     - not covered yet: the sequencer's bench is on the pending list
   * - S1
     - A macro that hangs in a starved state at one corner passes startup, wake and frame_ready, which compare it with itself, while vref and frame_vbuf run at typical only.
     - serious
     - Startup, wake and frame carry a second copy of the macro whose initial solve lands on the conducting point from nodesets, without the start-up. Each bench's settled value must lie within 20 mV of it at every corner.
     - rows startup_state, wake_state and frame_state. With the kick and the n2 park removed in a scratch copy, startup_state read 744 mV at slow and the wake and frame runs gave no settled value.
