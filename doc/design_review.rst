Design review
=============

The findings of the reviews of the plan, each with its fix and what guards it now.
"Run" is ``signoff run signoff/lentacal.toml``, which CI makes on every landing.
The first round (R1 to R8) was done by reading and hand calculation, the second
review of the plan (S1 to S3) on the shortest bench that shows each case, and the
second round (D1 to D8) on the first circuit's operating points, crossings and
mismatch samples, and the third round (G1, T1 to T5) on the drawn and extracted core as the
SoC uses it. Figures are from the runs named in design-notes.md.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - guarded by
   * - R1
     - CS gates with Miller put about 1 pF at RFIN; Re(Zin) peaks below 50 ohm and the trim fails
     - blocking
     - capacitance line first (650 to 685 fF extracted, wall 709 fF); gm_CS set by it and the balance (20 to 24 mS, not 3/Rs)
     - rf prints c_rfin_ff, gm_cg_ms and gm_cs_ms at every corner and sample; trim row; tests/trim.test (a rising and a non-monotonic curve must fail)
   * - R2
     - load-plus-CG stack out of headroom at slow_hot
     - blocking
     - PMOS bleed into CGD; since D1 the R1 drop is a resistor ratio times a MOS voltage
     - rf prints r1_drop_v and every margin at each corner; gain, nf and function rows; crossings table
   * - R3
     - VG_CG branch set by two currents
     - major
     - one current-defining element per branch (the replica sink)
     - rf prints vg_cg and v_x at every corner and sample; 30-sample balance rows
   * - R4
     - no DC block, the DC-grounded source pulls X down
     - blocking
     - C_IN, 15 pF cap_cmim, in lentacal_cg
     - the bench source stays DC-coupled (benches/env.sp); a missing block collapses v_x and every rf figure
   * - R5
     - NF source at the corner temperature
     - major
     - RS held at 290 K by dtemp = 16.85 - T
     - tests/measure.test runs a 6.02 dB pad in ngspice at 290 K, -20 C and 85 C
   * - R6
     - start-up row passes a dead core
     - major
     - settle to the live operating point, refused below 0.3 mA; IREF ramps with the supply
     - startup row (both ramps, codes 0 and 31, every corner); tests/startup_post.test; the planted fault tests/faults/startup_disabled.patch must fail it
   * - R7
     - gain at fast_hot
     - major
     - R1 six units, its current set by RV (D2); gain budgeted at every corner
     - gain and function rows at every corner; missed (8.8 to 9.9 dB extracted), listed in signoff/pending with seven attempts
   * - R8
     - trim range off-centre
     - major
     - since D8, I_T = I_unit (12 + code)
     - rf prints the code at every corner, crossing and on the extracted core

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - guarded by
   * - S1
     - R2 on the mixer side of C_B: a mixer biased at 0.6 V draws 3 to 5 mA from OUTN
     - major
     - R2 returns through its own 20 pF; R3 and R4 (about 10 kohm) are the only DC paths
     - rows out_dc_p and out_dc_n (at most 100 uA, every corner)
   * - S2
     - nothing made nf, s11, gain and balance run on the extracted core
     - blocking
     - lentacal_core drawn (layout/lentacal_core.tcl) and listed with its layout in signoff/lentacal.toml
     - the rf bench runs the extracted core at every corner; signoff/lentacal_core.toml judges DRC, LVS and the core's own row
   * - S3
     - the gain budget omitted C_IN
     - major
     - C_IN 15 pF, trim aimed at 47 ohm
     - gain and function rows at every corner

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - guarded by
   * - D1
     - the CG stack does not fit 1.08 V (slow_hot needed about 1.22 V)
     - blocking
     - VG_CG replica drop cut to about 0.05 V, M_SRC at L = 0.3 um, the R1 drop defined (D2); the stack fits 1.08 V, but M_CG is 68 mV and M_SRC 15 mV out of saturation at slow_hot, where the bleed sink leaves saturation
     - rf_schematic margins at every corner and crossing; gain and nf rows; pending: the gain rows and the stack margins, with the attempts E1 to E7, H1 and H2 recorded
   * - D2
     - CGD set by a difference of two mirrored currents
     - major
     - RV across the bleed's bias diode: the core's R1 carries 16 V_SG/RV; the mirrored bleed sink (MBSK) is two M_SRC units
     - rf_schematic prints r1_drop_v and margin_bsk_v; the bias bench prints the R1 current at codes 0, 14 and 31; pending: the bleed sink's headroom at slow_hot, four attempts recorded (H2 saturates it through an added loop, not kept)
   * - D3
     - balance drifts over the corners; no layout share in the mismatch budget
     - major
     - CS on the same trimmed law as the CG; CS bias diode a 2 um finger of M_CSN; CS current set to centre the balance
     - locked rows balance_amp_corners and balance_phase_corners on the extracted core (-0.90 to +0.35 dB); 30-sample rows (-0.81 to +0.35 dB); pending: the plan's 0.3 dB nominal and three crossings past 1 dB, because the CS current follows the supply; attempts B1 to B3 recorded, best -0.64 dB at fast_hot; the planted CS bias fault (MDCN with two fingers), which the nf row must catch
   * - D4
     - IREF is not start-up only (the shunt was a 1:1 copy of MN1)
     - major
     - shunt MSU2 four times MN1; IREF range 5 to 20 uA stated in the pin table
     - own row iref_shift (I_core moves at most 1 % between 5 and 20 uA, every corner); startup row; the planted start-up fault
   * - D5
     - NF had no margin at slow_hot
     - major
     - headroom closed, M_SRC out of deep triode
     - nf row on the extracted core (5.44 dB worst); crossings table, where ss with bcs passives at 85 C reads 5.57 dB on the schematic (pending)
   * - D6
     - the capacitance line's slope and wall were not budgeted
     - major
     - capacitance at RFIN in fF for the schematic and the extracted core, the layout's share named
     - rf prints c_rfin_ff on the extracted core at every corner; own row c_rfin in signoff/lentacal_core.toml; budget table in design-notes.md
   * - D7
     - the gain's worst case is ss with bcs passives
     - major
     - budgeted at that crossing
     - crossings table (make crossings, run X1): 8.69 dB at ss, bcs, 85 C; listed in signoff/pending
   * - D8
     - trim span too narrow
     - major
     - I_T = I_unit (12 + code), spanning 3.6; start-up liveness threshold moved to 0.3 mA
     - rf prints the code at every corner, crossing and on the extracted core; trim row; rows trim_step_up and trim_step_back (code 0 to 31 and back while running); tests/startup_post.test

Third round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - guarded by
   * - G1
     - the gain row is out of reach with these four blocks at 1.08 V (9.69 dB at tt, 8.79 dB at slow_hot, extracted)
     - major
     - the bleed and its bias diode at L 0.25 um with 1.5 times the degeneration (M_CG in saturation at every corner); the gain, function and function_typical rows name their attempts' records (doc/attempts/gain-\*.md) with the ceiling analysis
     - the gain and function rows stay printed as unmet with their best figure; pending rows with the records; the window bench (make datasheet) shows gain and S11 against the trim target
   * - T1
     - one trim at test did not hold over temperature (code 24 cold, 14 hot on one ss die; the code found at 27 C held at slow_hot gave 42.9 ohm)
     - blocking
     - the constant-gm core of 0.13 um devices at M_CG's density, self-cascoded, K = 16, so its current follows M_CG's gm (failures 26 to 29)
     - rf_held rows held_trim, held_nf, held_balance_amp, held_balance_phase at slow_cold, slow_hot and fast_hot; the held code at the seven crossings (make crossings)
   * - T2
     - the RF bias lines (60 to 79 ohm of Metal4) were decoupled only outside the core, and the capacitance-only extraction dropped their resistance
     - blocking
     - 2.65 pF MIMs on VG_CG, VB_CS and VB_BLD beside the gate bars; the lines 4 um wide on Metal4, Metal5 and TopMetal1; supply buses on the top metals; the RF path's wiring redrawn against an RC extraction (failures 31 to 33)
     - rf_wires rows wires_trim, wires_nf, wires_balance_amp and wires_balance_phase at every corner, with the line resistances computed from layout/bias_lines.tcl by tcl/wires.tcl (tests/wires.test); signoff/lentacal_rc.toml (the rf rows on the RC extraction); rfmode = 1 measured on the schematic (design notes, Gate resistance), pending
   * - T3
     - the balance and NF passed only because mismatch ran at typical (15 of 30 fast_hot samples outside 1 dB)
     - major
     - CS legs on a law of their own (I_f (38 + 6 code)), switched at the drain, into a six-finger diode in three devices (attempts C1 to C5)
     - rows balance_amp_samples_corners, balance_phase_samples_corners and nf_samples_corners: 30 samples at slow_cold, slow_hot and fast_hot; the planted CS bias fault, regenerated against the three-device diode
   * - T4
     - the model's cubic was fitted from tones read before the CS gate networks settle, and its IIP3 was never compared with a transistor run
     - major
     - the fit's tones read after 200 ns; a settled two-tone transient of the whole amplifier
     - not built yet: pending (model_im3), with the whole IP drawn
   * - T5
     - start-up was run at IREF 10 uA only
     - major
     - IREF in the start-up grid
     - rows startup_iref and startup_late_iref (IREF 5 and 20 uA, ramps of 100 ns and 10 us, codes 0 and 31, on time and 2 us late, every corner)

The round's notes, not counted among the faults:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - note
     - what was done
   * - the pad model's 100 fF holds the pad ring's ESD pair; the datasheet must give the pad-plus-ESD capacitance that the match tolerates
     - not built yet: pending (pad_budget)
   * - no power-down
     - not built yet: pending (enable)
   * - the RF devices use rfmode = 0
     - measured on the schematic with the kit's RF model (design notes, Gate resistance): NF moves far more than the 0.02 to 0.05 dB estimated; pending (rfmode)
   * - the datasheet's "interleaved fingers" is not what the script draws
     - removed from the datasheet; each device is one multi-finger array
   * - R1's units are ~15 % contact resistance against ~0.3 % for RV
     - measured by benches/resistors.sp at -20, 27 and 85 C, with the R1 drop at those temperatures (design notes, R1 and RV over temperature)
   * - the core's own c_rfin row read 687.5 fF against 663.5 fF in the whole amplifier
     - cause found and the bench mended (failure 34): both now read the same quantity
   * - the trim step read differently in three places
     - one figure from one run (the sweep of make datasheet) in every document
   * - the datasheet did not say where and at what temperature the trim is run on silicon
     - datasheet, Trim procedure
   * - the trim procedure's own default target was 50 ohm, not the 46 ohm signed off; called without options it read NF 5.61 dB at fast_hot
     - default 46 ohm (failure 35); benches call it without options (rows nf, trim); tests/trim.test
   * - the datasheet did not name the supply and ground return of its figures, on which the balance at tt depends
     - datasheet conditions, VSS pin and a note on the VSS inductance; README conditions
