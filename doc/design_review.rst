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
     - fixed in the model, the transistors give +0.013 dBm and the model +0.099 dBm at tt; the
       circuit fault is open (see the pending list)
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
       its load.
     - a design run at tt on the core (V_IF over the cc current against Gdel x Zconv, within
       0.2 dB) and model_gain at the four corners
     - fixed, the pair reads -0.18 dB at tt against the gate-driven core (-0.12 to -0.23 dB at
       the four corners), and model_gain holds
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
