Drifold design review
=====================

The plan was reviewed before design by reading it against the specification, with cases worked by
hand from the kit's model cards. Later cases came from a second reading of the plan and from the
first transistor runs. Each row gives the failing case, how much it matters, the fix, the test or run
that covers it and where it stands. The runs named here are recorded with their numbers in the
design notes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 16 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - A model built from A_match, gm, eta_sw and Reff leaves out the current lost through the
       coupling capacitors and the loading of the IF by the quad. It reads about 3 dB above the
       transistors at every corner, against a 0.5 dB limit.
     - blocks model_gain
     - The model's transconductance is Gdel, the current delivered into SP and SN from a gm, cc,
       quad and sink run. Zconv comes from a quad, sink, load and dac run with the real IF load.
     - model bench gain_error_db at the four corners, and the test model-gain-product, whose
       second case halves Gdel and must halve the gain
     - fixed, gain_error_db is 0.03 to 0.12 dB at the four corners
   * - R2
     - The only cubic term of the planned model sat on the inverter, whose n and p terms cancel, so
       the model's IIP3 would pass whatever the quad or the IF did.
     - blocks iip3
     - c3 is fitted from the core's compression with the LO on and the IF loaded as in use, and the
       model clips the per-side current at the sink current.
     - twotone at tt against the model's IIP3, and a circuit fault in the bias that must pull the
       model's IIP3 under its limit
     - fixed in the model, the transistors give +0.013 dBm and the model +0.099 dBm at tt (before
       the 200 ohm termination); the circuit fault is the 5-finger sink of E7
   * - R3
     - A plain self-biased inverter carries about a quarter of its current at ss_cold, which costs
       5 to 6 dB of gain at the slow corners.
     - blocks conv_gain
     - A pfet tail fixes the current, with a MIM at VP. See P1 for the gate bias this kit needs.
     - gm_op at the four corners and the crossings, conv_gain at every corner
     - fixed, 10.6 to 14.3 mS a side over corners and crossings
   * - R4
     - A differential kick cannot show the common-mode self-bias loop, which is the loop that can
       ring.
     - stability row untested
     - Kicks in phase and out of phase, each mode measured on its own, early window 0 to 20 ns and
       late window 200 to 300 ns, ring_ratio printed for each mode.
     - stability at every corner
     - fixed
   * - R5
     - A VLOCM replica made of diodes alone sits too high and pushes the switches toward triode; a
       replica between two current sources has no defined voltage.
     - degrades iip3 and ip1db
     - The replica switch runs at the zero-crossing current density and stands on a res_high_po
       that sets SP near 0.35 V.
     - headroom at every corner and the crossings (VLOCM, SP, least sink VDS, on-switch margin)
     - fixed; VLOCM reads 1.05 to 1.25 V in this kit, SP 0.30 to 0.45 V over corners and crossings
   * - R6
     - The LO MIMs pass no DC, so an .op cannot hold a switching state and all four switches
       conduct in the s11 and nf benches.
     - degrades nf, s11 slightly
     - Each state is held by DC currents into LGP and out of LGN through the LO bias resistors.
     - s11 and nf print V(LGP,LGN); held_state prints the switch currents with --schematic
     - fixed
   * - R7
     - The bit-by-bit search never reads code 0, and an offset beyond the range is written out
       without an error.
     - production escape
     - The procedure reads the neighbours of the last code, code 0 too, and stops when the chosen
       code is 0 or 31 with a reading above one step.
     - trim tests (null between 0 and 1, +40 mV and -40 mV)
     - fixed
   * - R8
     - p1db was budgeted at one CPU-minute and the CI CPU time was never summed.
     - CI time
     - p1db runs a reference and two bracketing levels, each trim sample is one ngspice session and
       the whole run is held under 180 CPU-minutes.
     - CPU time of each bench from the signoff logs
     - fixed; 78 CPU-minutes of benches on the extracted core, 17.7 minutes of wall time
   * - R9
     - if_mhz from a Fourier sum at 10 MHz is 10 by construction, so function_corners cannot fail.
     - row cannot fail
     - if_mhz comes from the zero crossings of V(IFP,IFN) over the last five IF periods.
     - case deck with the LO at 2.420 GHz, which must read near 20 MHz
     - fixed
   * - R10
     - The noise budget left out the sinks and the switching pairs.
     - degrades nf_dsb
     - The budget carries them; the stretch row may print unmet at ss_hot.
     - nf at ss_hot
     - unmet at ss_hot (stretch), 14.71 dB on the extracted core
   * - P1
     - In this kit an nfet over a pfet at 0.8 mA needs VGS_n + VSG_p of about 1.85 V at ss_cold,
       so a self-biased inverter stack cannot fit 1.62 V with a tail, whatever the widths.
     - blocks conv_gain and headroom
     - The pfet gates are AC-coupled and biased from PBG, a replica of one pfet finger whose source
       stands 0.3 V below VDD, so VP tracks VDD - 0.3 V at every corner. The tail's reference
       copies the tail and pfet pair at the same VSD.
     - gm_op at the four corners and the crossings
     - fixed
   * - C1
     - Only the core's own row runs on the extracted core, so trimmed offset, S11 and power can
       pass on the schematic while layout coupling moves them. An unbalanced 5 fF from LGP to GP
       adds 4.7 mV of self-mixing offset at tt; trim removes it at 27 C and 0.25 mV returns at
       -40 C.
     - binding rows judged on the wrong netlist
     - Once the core is drawn, conv_gain, s11, trim over all 20 samples and power run on its
       extracted netlist against the locked limits, with their CPU time budgeted.
     - selfmix design run; conv_gain, s11, trim, power, nf, p1db, stability and startup on the
       extracted core in signoff/drifold.toml
     - fixed, every row runs on the extracted core
   * - C2
     - Model parameters taken from schematic blocks cannot follow the extracted core within 0.5 dB.
     - blocks model_gain after layout
     - XP, XN, SP and SN are labelled in the layout, and Gdel, Zconv, c3 and the offsets come from
       the extracted core. The model is compared with the whole circuit holding that core.
     - model bench at the four corners after layout
     - fixed, every parameter comes from the extracted core probed at SP and SN, and model_gain
       holds at the four corners
   * - D1
     - On the flat extracted core, Zconv taken from a current injected at SP and SN sees the
       transconductor behind cc, so part of that current flows back into XP. Gdel already holds
       that split, so the model would count it twice and read about 1.6 dB low.
     - blocks model_gain
     - Gdel is the short-circuit current of gm and cc with SP and SN held at RF ground, and Zconv
       is V_IF over a current injected at SP and SN with gm and cc attached, a Norton source and
       its load. Zconv is taken with GP and GN held at RF ground, because Gdel is per volt at the
       gates and the match's 200 ohm would otherwise let the injection move them.
     - a design run at tt on the core (V_IF over the cc current against Gdel x Zconv, within
       0.2 dB) and model_gain at the four corners
     - fixed, with Zconv taken at held gates the pair reads -0.16 dB at tt against the gate-driven
       core (-0.12 to -0.19 dB at the four corners), and model_gain holds at 0.06 dB or less
   * - D2
     - Once drifold_core is an extracted flat leaf, device probes such as @m...xm1 are voided and
       the trim deck would define drifold_core twice and name cells that are no longer listed.
     - blocks s11 and offset_trimmed on the extracted core
     - Benches in CI probe labelled nets only, and the device readings moved to held_state, run
       with --schematic. The trim deck includes the hierarchy only where $SIGNOFF_NETLIST lacks
       drifold_core, its cell list follows [library], and its log names the core that ran.
     - s11 and two trim samples with drifold_core listed as a leaf, before the layout and again on
       the extracted core; trim tests of the core check
     - fixed
   * - D3
     - The trim range check looked at the chosen code, not the residual, so a dead DAC or a reversed
       one was written out without an error.
     - production escape against offset_trimmed
     - The procedure fails unless the chosen reading lies within one measured step of zero and the
       step to its neighbour is positive and between 0.4 and 5 mV.
     - trim tests with a constant reading, a rising slope and an oversized step, each failing with a
       range error, and every earlier case
     - fixed
   * - M1
     - The common-mode loop figures came from a copy of the gm netlist run outside the project.
     - stability evidence not reproducible
     - cm_loop, a design bench on the gm block as it stands, breaks the loop at the FBP and FBN
       ports by Tian's method with the real match, cc, quad, sink, load, DAC, bias and decoder.
     - cm_loop at the four corners and the crossings; the stability row
     - fixed, phase margin 68 to 88 degrees
   * - M2
     - The nfet copies from the IREF diode into PBG and PBT were simple mirrors, so their current
       followed VDD through channel-length modulation.
     - specification compliance of the bias
     - A wide-swing cascoded mirror: IREF stands on 15 kohm above the reference gate to bias the
       cascodes, and the reference is cascoded like its copies. The sinks became 25 fingers of the
       reference's 2 um finger.
     - gm_op at tt, 1.62 and 1.98 V, before and after, and at the corners and crossings
     - fixed
   * - E1
     - With drifold itself as the flat extracted leaf of ``signoff/drifold.toml``, the trim and model
       benches find no drifold_core in the netlist, include the hierarchy files after it and define
       drifold twice over children that no file holds, and the model bench's probe of SP drives an
       isolated node. trim, iip3 and model_gain would be voided at every corner.
     - blocks three locked rows once the macro is drawn
     - ``signoff/drifold.toml`` keeps its leaves (match, drifold_core and bias each with its layout,
       the level above included by the decks). The flat macro is judged only in a configuration
       of its own, by a deck that includes no hierarchy file, and SP and SN stay labelled where the
       benches probe them.
     - the model bench at tt and two trim samples with the drawn match and bias listed, and the
       macro's own row at the four corners in ``signoff/drifold_macro.toml``
     - fixed, the model bench at tt read an IIP3 of -2.66 dBm and 0.053 dB against the transistors
       and two trim samples trimmed to 0.22 and 0.69 mV with the drawn match and bias listed; the
       flat macro's deck includes no hierarchy file and its gain is 14.3 dB or more at every corner
   * - E2
     - A circuit fault that patches only a layout script breaks LVS, so only the top cell's labels
       survive. The moved termination fault's s11 would drive LGP and LGN as isolated nodes, the
       operating point is singular, and a crash is no catch.
     - blocks the planted faults
     - A circuit fault in a drawn block patches the block's netlist and its layout script together
       (a wrong size, drawn as designed), with ``make layout`` as its build. GP, GN, LGP, LGN, XP, XN,
       SP, SN and VP are labelled on metal in each top cell that holds them.
     - each circuit fault caught by its row's figure, with the probed nets present in the
       extracted netlist of the fault's copy
     - fixed, the sink fault (E7) and the termination fault, now a patch of
       ``netlist/match.spice`` and ``layout/match.tcl`` built by ``make layout``, are caught by
       spec:iip3 and spec:s11; the macro labels GP, GN, LGP, LGN, XP, XN, SP, SN and VP in its top
       cell
   * - E3
     - With the inductors on the board between the 50 ohm source and RFP, s11's reflection read at
       RFP is the pin's, not the source plane's, and the magnitude of gamma reads above 1. The two-tone's Norton
       tones at RFP see the wrong impedance and IIP3 reads about 4.5 dB low.
     - voids s11 and the two-tone agreement once the inductors leave the match
     - The fixture names the board node after the source resistors (RFAP, RFAN), s11 reads there and
       the two-tone injects there. The DC block's bottom plate goes on the gate side.
     - s11 at tt within 1 dB of the figure with the inductors in the match, and the two-tone's
       small-signal gain within 0.2 dB of conv_gain
     - fixed, s11 read -27.86 dB at tt against -28.03 dB with the inductors in the match, and the
       two-tone's small-signal gain 17.127 dB against conv_gain's 17.173 dB; the drawn match's
       plates and wiring added about 86 fF a gate, which the shunt MIMs (12.8 um for 14.2 um) take
       up
   * - E4
     - The plan counted CPU, but the configurations ran one after another and kept under 5 cores
       busy. The new model fault reruns the 7.5 CPU-minute model bench at four corners.
     - breaks the 30-minute CI aim
     - The two configurations run side by side in ``make check``, each in its own folder under
       build/signoff/. The model bench's transients stop at 120 ns instead of 250 ns, with
       iip3_dbm and gain_error_db within 0.05 dB of the 250 ns figures at every corner.
     - the clean-clone CI run in the design notes (Simulation time), with each bench's CPU time
       from the signoff logs
     - fixed, the whole ``.ci/run`` on a clean clone of aa15b24 with an empty HOME, five
       configurations and the flat macro's row included, took 26.7 minutes of wall time against the
       27-minute aim, after conv_gain, p1db and core_gain were shortened (30.7 minutes before); the
       routed decoder has no port buffer or decap, 77 cells in all
   * - E5
     - With the sink gates' feed resistor moved from NMIR to NR0 in the bias, the sink current fell
       near zero and the model bench printed a model gain of 126.7 dB, a c3 of -5e12 and a Zconv of
       5 ohm as figures.
     - a garbled parameter passes as a figure
     - The model bench stops with a named error when the sink current, Gdel, Zconv, the sign or
       size of c3, or the model's gain against the transistors' leaves the range that the circuit
       allows. Each bound has its reason beside it.
     - tests/model_range.test, one scripted set per bound that must fail with its own message, and
       the healthy and 5-finger sink sets at the four corners that must pass
     - fixed, 25 tests pass, and the 5-finger sink still prints its figures at every corner
   * - E6
     - The untrimmed offset's standard deviation over seeds 1 to 20 at tt was 2.81 mV on the
       schematic core and 4.78 mV extracted. The quad's share grew from 2.33 to 3.97 mV, because
       the wiring capacitance at the switches' common sources raises the effect of their Vt
       mismatch.
     - erodes the trim range that the macro's wiring also draws on
     - The quad switches are 4/0.3 fingers instead of 4/0.15, with the VLOCM replica at the same
       finger, so their Vt spread falls to 0.58. The cc bottom plates of each side are one plate.
       Moving the bottom plate to XP was tried and bought only 2.6 % of the effect, because cc
       joins SP and XP at twice the LO frequency.
     - the trim bench over 40 seeds before and after, and the one-block mismatch runs and the
       XM1 steps, in the design notes; ``make macro-trim`` on the flat macro over seeds 1 to 20
     - fixed, the extracted spread over seeds 1 to 40 fell from 3.86 to 2.63 mV (worst 10.87 to
       8.46 mV), the quad's share from 3.24 to 1.80 mV, every trimmed offset is 0.80 mV or less, and
       about 19 mV of trim range is left at the worst seed; on the flat macro the spread over seeds
       1 to 20 is 3.59 mV against 3.26 mV on the listed blocks, every sample trims to 0.97 mV or
       less, and the macro's wiring leaves the capacitance at SP and SN as the core's own
   * - E7
     - Nine bias slips left the model's IIP3 at -4.9 dBm or above, so the specification's circuit
       fault that must move a model figure was not built.
     - a part of the specification not built
     - ``tests/faults/sink_fingers.patch`` enters and draws each sink with 5 fingers for 25, in
       ``netlist/sink.spice`` and ``layout/sink.tcl`` together, so LVS matches. The sink's finger count
       is one setting of its layout script.
     - the fault in ``signoff/drifold.toml``, caught by spec:iip3 at sign-off
     - fixed, caught in the clean-clone CI run of e8d83d6 with the model's IIP3 at -18.7 to
       -20.2 dBm over the four corners, LVS matching and every parameter inside the E5 bounds
   * - E8
     - ``make check`` started 17 runs on 8 cores, so a run took about twice its CPU time. On
       machines twice as slow as at aa15b24, the model bench at tt missed its 20-minute time-out in
       CI on 72a862a.
     - fails CI
     - Three lanes that never start more runs than the machine has cores; the time-out stays at
       20 minutes.
     - the clean-clone CI run in the design notes (Simulation time)
     - fixed, the clean-clone ``.ci/run`` of 312a1b2 passed in 55.9 minutes, with the model's
       corners at 9.8 to 11.9 minutes each
