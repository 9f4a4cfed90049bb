pewlc design review
===================

The findings of the plan's reviews (R1 to R26 and R28, and the five cases of the second review of the plan)
and those found on the drawn macro (M1 on),
each with the case that fails, its severity, the fix or the reason for none, and the test or run
that covers it. Severity is *high* where a row of the specification fails or the circuit does not
work, *medium* where a figure or a margin is wrong without failing a row, and *low* where only a
record or a check is missing. "Open" names the part that the finding waits for. The evidence and
the figures are in docs/design-notes.md (numbered notes, and the section on the review's evidence
at its end); "the sign-off run" is ``bash .ci/run`` in a fresh clone, whose table is in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R1
     - nothing starts the oscillator: a symmetric tank with silent devices stays at 0 V
     - high
     - the coil model carries its resistor's seeded thermal noise in every transient (40 tones)
     - startup bench prints the noise it used; whole bench oscillates from reset at every corner
   * - R2
     - the threshold is 2[(VREFP - VREFN) + dc]/a, not 2(VREFP - VREFN): 1.34 V at tt
     - high
     - VREFP - VREFN = 0.492 V, set from the trip bench's 30-sample mean at tt for 1.10 V, the
       bench driven by the tank itself (design notes 34 and 40)
     - trip bench at the three corners without mismatch (runs/budget/trip.csv) and row
       trip_3sigma_corners
   * - R3
     - REP had no hold capacitor, so kickback biased every decision
     - high
     - REP replicates DET's followers and hold; its sink carries four times DET's (design notes 40)
     - the record bench trip_sine prints the kick on DET and REP at the strobe (2 mV or less)
   * - R4
     - trip budget referred offsets by 2, not 2n/a: trip_3sigma near 80 mV
     - high
     - separate instances for matched devices; a of 0.98; larger followers and inputs
     - row trip_3sigma (30 samples) in CI; a 200-sample run recorded
   * - R5
     - the strobe drove the StrongARM's gates straight from the bridge
     - medium
     - a strobe buffer on pewlc_cmp; every bridge meets a cell's own inverter
     - the whole bench's netlist, read (design notes, review evidence)
   * - R6
     - the frequency plan left out the MIM edge term and counted metal fingers as stable
     - high
     - C(0) mostly gate oxide, no vpp; bank re-centred at the crossings
     - band rows at the three corners and at the crossings (signoff/pewlc_crossings.toml)
   * - R7
     - the complementary stack does not fit 1.62 V at -40 C
     - high
     - NMOS pair's gates AC-coupled and biased from a replica
     - headroom bench recorded; startup and cal_swing rows at ss_cold
   * - R8
     - the sizer's start-up transient was shorter than the figure it scores
     - medium
     - 200 ns transient from the EN edge, settle scored to 75 ns
     - runs/sizer/best_figures.csv against the startup bench (within 5 %)
   * - R9
     - the sizer could not tell a dead candidate from a garbled log
     - medium
     - three outcomes by positive markers
     - tests/test_sizer_outcomes.py with one case each in tests/cases/sizer/logs
   * - case 1
     - calibration could run on a disabled oscillator and lock in code 15
     - high
     - pewlc_cal's en is the macro's EN; each rise starts a calibration
     - row fsm_bench (EN orders in tb/pewlc_cal_tb.sv); whole benches
   * - case 2
     - calibrated swing checked only at band 8
     - medium
     - whole benches at bands 0 and 15
     - rows edge_swing_b0, edge_swing_b15
   * - case 3
     - a band change after calibration takes the swing out of range
     - medium
     - rule: EN low then high (or reset) after a band change
     - bandchange bench, row recal_swing
   * - case 4
     - band coverage proved at a tail code calibration never selects
     - medium
     - band edges checked at the calibrated code
     - rows edge_freq_b0, edge_freq_b15
   * - case 5
     - the trip search could redraw mismatch at each amplitude
     - medium
     - none needed: one draw a run, checked
     - trip bench prints trip_vth_drift_uv (0 in every sample)
   * - R10
     - the tail sweep read each code one slot early
     - medium
     - edges moved; each window reads the code back and stops on a mismatch
     - tailsweep bench's read-back; make sweep
   * - R11
     - a circuit fault on a drawn block stopped reaching the simulated netlist
     - medium
     - circuit faults patch the schematic and the layout script alike
     - the faults checks of signoff/pewlc_xcp.toml (xcp_coupling_swapped, caught by xcp_gneg) and
       signoff/pewlc_bank.toml (bank_bit1_one_unit, caught by bank_carry_min), each rebuilt by
       ``make netlists layout``
   * - R12
     - model_freq compared the model with its own parameters
     - high
     - the core run apart at bands 0, 8, 15 at the codes the logic chose
     - row model_freq; make fault-model moves the model's f_b15_ghz
   * - R13
     - the model's swing did not depend on the band
     - medium
     - swing at band b read from the tail table at a scaled code
     - runs/model/calibration.csv beside whole_b0 and whole_b15
   * - R14
     - the FSM-on-model comparison had no per-corner tables
     - medium
     - the comparison runs inside the model bench at each corner
     - row model_fsm at the three corners
   * - R15
     - nothing drives tail code 12 during band selection, and pewlc_cal cannot wait for it
     - high
     - open: waits for the band-select counter (pewlc_afc)
     - none yet (signoff/pending)
   * - R16
     - OUTP and OUTN trunks budgeted by capacitance only: 0.94 ohm a side costs the swing at ss_cold
     - high
     - the pair's trunks widened to m5 over m4 across each half; in the top cell each trunk drops
       onto its bank plate in one sheet round the plate's sides; the coil terminals sit on the
       pair's trunks between its transistors and the bank: 0.0996 ohm a side to the farthest tank
       capacitance at the kit's high values, and the stand-in takes the drawn figures (design notes
       36); the wiring's 60 fF budget is missed by about 5 fF a side (signoff/pending)
     - ``make top`` (build/top/trunks.txt, runs/rc/trunk_geometry.py on the top cell's GDS, tested);
       row fullscale_drawn_r with the trunks' drawn resistance; build/top/wiring.txt for the
       capacitance
   * - R17
     - band selection in every whole run would not fit CI's time
     - medium
     - open: waits for pewlc_afc (W and S as parameters, auto-low benches)
     - none yet (signoff/pending)
   * - R18
     - the band bench read unsettled steps: a bit that turns off settles eight times slower at bit 3
     - medium
     - the bank's pull-ups scale with each bit (W 0.42 L 0.5 a unit); the band bench holds each band
       44 ns and counts it in two windows, the later one giving the band (design notes 26)
     - row band_settled (drift 0.2 MHz at most) at the three corners and the three crossings
   * - R19
     - DIVOUT keeps clocking the counter after band selection
     - low
     - open: waits for the CML divider (pewlc_div) and pewlc_afc
     - none yet (signoff/pending)
   * - R20
     - the drawn pair's fixed capacitance lost its Q through its well and gate feed, which
       capacitance-only extraction cannot see: start-up ratio 1.51 at ss_cold with resistance
     - high
     - the fixed capacitance redrawn: one-finger pfets, each in a tap ring of its own, so the
       well's charge enters beside every gate; gates contacted at both ends and joined on every
       channel; VSS straps across both halves (design notes 23 to 25); the kit's varactor was tried
       and rejected for its corner spread
     - ``make rc`` (runs/rc/README.md): xcp_gm on the rc extraction and the geometry, the tank's
       AC bench on the rc extraction of pair and bank; row fullscale_drawn_r (R22)
   * - R21
     - the rc start-up row named the wrong cause: the obstacle is the netlist, not signoff's limit
     - low
     - the pending row's reason gives the measured rate: 106,766 resistors (44,567 of 1 Mohm or
       more), 12.8 minutes of one core for the first nanosecond of the 260 ns bench at ss_cold,
       about two days a run; the stand-in carries every drawn resistance (R22)
     - signoff/pending (rc-startup); a copy of the bench run to 1 ns on the rc netlist (design
       notes 28 to 32, README)
   * - R22
     - the tank's loss was counted piece by piece, and the bank's rc loss put on the tool without a
       geometry figure: 0.768 V of full-scale swing at ss_cold, band 15, with the bank's rc figure
     - high
     - the bank's geometry (runs/rc/bank_geometry.py) shows the loss is the layout's (design notes
       31); its bars and strips redrawn (55.4 to 43.9 ohm a unit at the kit's high values); the
       replica's RT shortened so TAIL has headroom at ss_cold, and the DAC's full scale 10 % up
       (design notes 28); the pair's gate poly counted too (design notes 32)
     - row fullscale_drawn_r (0.9 V or more at every corner, signoff/pewlc_loss.toml, every drawn
       series resistance at the kit's high values); the tank's AC bench on the rc extraction of
       pair and bank beside "c" and the stand-in (``make rc``)
   * - R23
     - the crossings miss the worst cases of the sixteen corners
     - medium
     - the four corners, and the sixteen's largest-step corner after the re-centring (ff, 1.62 V,
       85 C, passives high), join signoff/pewlc_crossings.toml (eight crossings) with the 2.62 and
       2.28 GHz edge rows there and in signoff/pewlc.toml; the bank 6 % wider and the fixed
       capacitance re-centred; the band bench's slot 52 ns, so the drift stays under 0.15 MHz
       (design notes 37)
     - rows band_top_margin, band_bottom_margin and their crossings; ``make corners`` records the
       sixteen corners (runs/corners)
   * - R24
     - the open-items list left out the parts of the specification not yet built
     - low
     - signoff/pending lists the CML divider (pewlc_div) and the band-select counter (pewlc_afc)
       under keys with no colon
     - signoff/pending, printed by CI
   * - R25
     - listing the drawn top cell would hide the leaves that the locked rows name
     - high
     - the leaves stay listed and the top unlisted in signoff/pewlc.toml; ``make top`` extracts the
       top cell's own wiring (the wired top less the bare placement, design notes 35) and the decks
       include it (benches/macro.spice); pewlc_det and pewlc_cmp stay schematics there for the trip
       row's mismatch; the top's flat DRC, LVS, LEF and row macro_gneg in signoff/pewlc_top.toml
     - every locked row's verdict read on the band bench before the other decks moved (design notes
       35); signoff/pewlc_top.toml, pewlc_det.toml, pewlc_cmp.toml
   * - R26
     - the next pieces of work would overrun CI's time
     - medium
     - records with no row leave CI (runs/records/pewlc_records.toml); the circuit faults are
       caught by block-alone rows in seconds (design notes 33); with the drawn macro, the eight
       crossings and the longer band slot the budget is missed (signoff/pending, ci-time)
     - each configuration's time in CI's log and the README (Performance)
   * - R28
     - the top cell was floorplanned with no room for the divider
     - medium
     - the top cell reserves the divider's slot in the left flank of the pair and mirrored m5 tap
       stubs on both trunks; the benches carry 20 fF a side at the taps (benches/macro.spice), and
       the band was re-centred with it; the macro's area counts the slot (design notes 38)
     - the top cell's picture (docs/layout/pewlc.png) and pewlc.area_um2; the band rows with the
       placeholder
   * - M1
     - band-edge margins claimed for the drawn macro came from schematic detector and comparator;
       flat, band 0 keeps under 20 MHz at 1.98 V, 85 C, passives high
     - medium
     - each claim narrowed to its conditions
     - README; datasheet sections 1, 5.4, 6, 10
   * - M2
     - trip error 91.6 mV at ff_hot when the tank drives the detector: class-C offset drifts with
       temperature, the waveform adds, CI judged tt only
     - high
     - replica sink four times DET's, sinks L 1, VREFP re-centred
     - row trip_3sigma_corners (design notes 40)
