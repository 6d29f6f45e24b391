# Design notes

Each entry is a failure met while building the macro, with its cause and the fix that went in. Figures are from the schematic, at the corner named.

## The pnp array ignored mult

A first VBE check with `mult=8` on one sky130_fd_pr__pnp_05v5_W3p40L3p40 gave exactly the VBE of a single unit. The kit's subcircuit does not scale its device by mult. Q2 is drawn as eight separate instances, which is also what the 3x3 layout and its mismatch need.

## The p-well junction and the kit's pw2dn diode

The isolated p-well of the NMOS pair was first modelled with the kit's sky130_fd_pr__model__parasitic__diode_pw2dn to VDD, and it carried about 7 uA into Q1, which raised I0 from 5.1 to 6.6 uA. That was not leakage. The diode takes its area in um2 under the kit's scale option, and with its true area it leaks about 2 nA at 125 C, but its series resistance of 9e-10 ohm breaks the current balance in ngspice. The junction was then a 0.7 pF ideal capacitor from the well to VDD, which coupled supply ripple into Q1's emitter. The drawn cell has no ideal element. The deep n-well is tied to VDD through one R unit (net dnw), and the extraction carries the p-well to deep n-well capacitance. The schematic has no element for it, so its supply rejection reads about 3 dB better than the extracted core's.

## Impact ionisation in the 2 to 4 um PMOS bin at ss

With L = 2 um PMOS cascodes, VREF rose 23 mV from 2.7 to 3.6 V at ss_cold. The ss model of the g5v0d10v5 PMOS in its 2 to 4 um bin gives a substrate current of 0.7% of the drain current at 1.2 V of VSD and 12% at 3 V, at -40 C. That current left the output cascode into the string (165 nA at 3.6 V) and the core cascodes into the gate lines. The tt and ff models, and the neighbouring bins at every corner, give less than 1e-4. Every PMOS cascode is now L = 4 um at the same W/L, and the line change at ss_cold fell to 0.4 mV.

## The start-up sink outgrew the sense copy

The sense node's sink is a long NMOS chain with its gate on VDD, so its current grows with the square of the overdrive. With ten devices (200 um of channel) and a sense copy of 2 I0/5, the sink won at ss, -40 C and 3.6 V. The sense node fell to 2.6 V and the injector was close to turning on. The sink is now sixteen devices (320 um, 0.4 to 1 uA) and the copy is 0.6 I0, so the copy is at least twice the sink at every corner and supply.

## Buffer offset above its budget

With a 400 um2 input pair and a 50/4 NMOS load, the buffer's offset was 1.11 mV at 1 sigma, and the kit's PMOS pair alone gave 0.76 mV, more than its Avt predicts. The pair is now 300/3 (900 um2) and the load 70/6, which gives 0.75 mV over 100 samples at tt.

## Buffer phase margin after the longer load

The longer mirror load brought its pole down to about 2.5 MHz and the margin at ff_hot to 57 degrees. The real trim tree, about 100 kohm in front of the pair's gate capacitance (whose bulk is the tail), cost about 10 degrees more. The nulling resistor went from 10 to 25 kohm, and ff_hot now has 69 degrees.

## Test copy switched at its gate

Switching bias_out's test copy by its cascode gate kicked pcas by 0.3 V and moved the four outputs by 40 % for 3 us. The switch is now a transmission gate in the copy's output path, so its gates stay on pg and pcas. The outputs still move by +23 % and -8 % for about 3 us when ten changes, which only happens in test mode.

## Serial clock edges counted twice

adc_bridge gives X between in_low and in_high, and Icarus counted both 0 to X and X to 1 as rising SCK edges, so 0x1D read back as 0xF3. The bridges now have one threshold at VDDL/2.

## Registers unknown after a reset from time zero

With RST_N low from the start of the run, Icarus saw no falling edge and the registers stayed X. The benches start RST_N high and pull it low before VDDL rises.

## Time reversal in the Icarus shim

With a 1 ps time precision, the d_cosim shim reported time reversals of up to 82 ps after ngspice stepped back, which voids the run. The controller keeps a 1 ns precision.

## Hold latch powering up set

Without asymmetric loading, the hold latch in vddl_detect came up set after a 1 ms VDD ramp with VDDL already up at ff_hot, so the test port and the lines stayed dead. 200 fF MIM capacitors (holdb to VDD, hold to VSS) now bring it up released; 50 fF already passes, so the margin is about four.

## Shifter latch between the rails

With VDDL down, a level shifter's latch could sit at 0.5 to 1.0 V after VDD came up, leaving its NOR gates half on. 50 fF MIM capacitors on the latch nodes set its power-up state.

## Measures in the control section

ngspice 45 rejects expressions in braces inside a control-mode measure, and netlist .meas results are not vectors there. The generated benches use control-mode meas with literal times, and send the many check-point measures to /dev/null so that only the figures are printed.

## Interleaved output of the command benches

ngspice's notes on stderr landed in the middle of printed numbers ("tNote: ... rim_vref = ..."), so one of sixteen values was lost. The command benches keep stderr in a file of its own.

## TC sweep time

Sixteen temperature sweeps of the whole macro, one a code, took 4.6 minutes at one corner, since each point needs gmin stepping. The tc bench now trims at 27 C first and sweeps only the chosen code and code 0, in 33 s.

## Supply rejection below its stretch target

PSRR at 10 kHz is 38.6 to 41.7 dB against the 60 dB stretch row. The buffer alone rejects 94 to 99 dB, and the loss is already at the tap. The core's VSG on pg follows VDD to -96 dB at DC but only -59 dB at 10 kHz, so the copies' current moves by about 1 %/V there. Moving the p-well capacitance from VDD to VSS gained 3.5 dB and a capacitor from pg to VDD changed nothing, so the coupling path is still open.

## Operating points that depend on the start

With ngspice's default tolerances (reltol 1e-3), the operating point of the whole macro moved by up to 170 uV with the initial guess, because the level shifters' latches float with VDDL down and settle anywhere in DC. The same tc run gave 19.5 ppm/C or 21.6 ppm/C. The static benches now run with reltol 1e-5 and vntol 10 nV, which gives the same curve to 0.2 uV from either start.

## The control-path bench checked a copy of the wiring

benches/ctrl_path.sp built its own shifters, hold logic, trim selection and test mux, so a slip in spice/scabgr.spice never reached it. With the RST_N shifter's force1 input tied to vdd in the macro, control_lines still read 0. The bench now instantiates the macro through macro_loads.spice and reads the macro's own nets (xdut.sel0, xdut.hold, xdut.t0 and so on), with check points inside the resets given with VDDL up, where the shifted RST_N must read 0. The same slip now gives 76 lines at the wrong level at tt, and the whole macro runs the 1.27 ms sequence in about 22 s.

## Testmode figures that could not move

The VDD dropout came right after a reset, so the lines sat at their reset levels on both sides of it, and the dropout and VDDL-cycle figures compared VREF at the pins' code with itself, which gave an exact 0. The dropout now runs with an override at +3 loaded and no reset before it, and is judged against VREF with that word, 8 codes away from the pins' value. A reset just before the dropout, or the hold latch's two capacitors swapped, gives -3.19 % at tt. VREF is also checked clamped before VDDL is cycled, and after the cycle a reset and a new override must move VREF by 8 codes again (0 codes with the RST_N shifter forced to 1).

## Saturation margins once the core is drawn

The line bench read VDSAT from the core's devices, which are renumbered once the cell is extracted. A first fix compared VDS on labelled nets with one limit a device, the largest VDSAT of that device over the three corners. Every limit then came from ff_hot, and core_saturation read -9.2 mV at ss_cold, where the mirrors have 0.270 V of VSD against 0.280 V of VDSAT at ff_hot but only 0.142 V at their own corner. The bench now holds a replica of each device at the same size with its four terminals forced to the real device's labelled nets, so each VDSAT is the schematic device's at the run's own corner and bias. The margins are the same as read from the devices themselves (109.7 mV at ss_cold).

## Start-up and release overshoot

The injector (W/L = 1) drove the NMOS gate line to 1.73 V against 1.53 V final while VDD was still too low for the PMOS side to conduct, so the core then came on with too much current. VREF overshot by 6.9 % on a 10 us ramp at tt and by 19 to 23 % on every su_off release. The injector is now W/L = 1/48, which holds it to 1 to 3 uA, below I0 at every corner, so the gate line comes up from below. With the extracted core, overshoot is now at most 0.13 % on the ramps and 3.3 % on the release (ss_cold, 0.8 % on the schematic), and settling on a 10 us ramp went from 5.5 to 31 us at ss_cold (limit 50 us). At the cold crossings of doc/crossings.md the release still overshoots, by 8.4 to 9.6 % at 3.6 V and by 13.9 % at fs_cold (extracted core). There the core comes on within about 1.5 us, the buffer's output rises from 0 V at about 0.8 V/us with its second stage off, and its first stage brings the output device back too late. Three changes made it worse: a first stage at I0 instead of 0.6 I0, or an output source of 1.6 I0 instead of 2.4 I0 (about 30 % at ss and ff, 3.6 V, -40 C, on a deck of the core, string and buffer alone), and the output source's gate slowed through a long PMOS (39 % at fs_cold in the testmode bench).

The cause was the state that su_off left inside the buffer. Discharging VREF pulled the second stage's gate d2 down through Cc, and with the tail off nothing lifted it again, so d2 waited at 0 V. After the release, xm7 slewed VREF up while the first stage's 0.6 I0 still had to charge d2 and Cc by about 0.95 V to VGS of xm6. A deck of the macro with the control lines driven from sources gave 16.9 % at fs_cold, against 0.4 % for a deck of the blocks alone, whose operating point had started d2 at 0.37 V. d2 is now preset during su_off: a long PMOS feeds 1 to 1.8 uA into an NMOS diode of xm6's length and about its current density, switched off in normal mode. Pulling d2 to VDD instead also removed the overshoot, but the falling tail dragged the tap 0.4 V below ground through the pair's gate capacitance. With the preset the release overshoot is at most 0.36 % over the crossings of doc/crossings.md (ff_rhigh_cold) and 0 at the three corners, and the tap goes no lower than -80 mV at fs_cold.

## Test copy switching

With the test copy switched off, its drain floated to VDD and the copy fell into triode, which moved charge on pg and pcas. The copy now always flows, into 4R for channels 00 to 10 and into ATEST for the bias channel. A first version steered it into a diode with two transmission gates switched together, but the copy's drain then stepped by up to 0.7 V in a few nanoseconds, and its cascode's overlap carried that onto pcas, so the outputs still jumped by 12 %. The switches are now ramped by a pair of slow cross-coupled NANDs in test_mux, so that the switch being opened only starts to turn off once the other is on. The copy adds 5 uA to the supply current in normal mode (38.5 uA at tt).

## Logic edges on the analog supply

After the steering was fixed, the bias outputs still moved by up to 15 % for a nanosecond at every edge of sel. The level shifters and the mux decode drew up to 0.76 mA pulses from VDD, which dipped 5 mV behind the 10 ohm source, and the output cascodes' drain junctions to the n-well turned that into displacement current. Three causes were removed: the 50 fF MIM from each shifter's latch node x to VDD, which drew 0.3 mA on every falling input (the latch now has only its capacitor from xb to vss, made 100 fF), the fast output drivers of the shifters (now W/L of 1/4 and 1/2 at L = 2), and the fast decode gates in test_mux and the shifters' force gates (L = 2). The largest departure of a bias output is now 1.0 to 1.6 % over the corners.

## Supply rejection, three attempts

The stretch row asks for 60 dB at 10 kHz. The loss is the core's gate line pg, which must follow VDD. Its impedance in the closed loop is about 49 kohm at tt, and about 0.1 pF on it to ground-referenced nodes (the NMOS cascode's drain and overlap, and wiring) turns the ripple into a current there. Figures are schematic, from the psrr bench at tt, ss_cold and ff_hot, with the deep n-well on VDD and no element for its 0.7 pF to e1, so 45.2, 42.2 and 46.3 dB is the reference.

1. The deep n-well fed through a PMOS diode with a 5 pF MIM to vss, so that the 0.7 pF to e1 sees filtered ripple. Against the well on VDD (with the 0.7 pF modelled) this gained 3.0, 2.4 and 3.1 dB. During a 10 us ramp the diode left the well up to 586 mV below e1 at ss_cold (186 mV on a 1 ms ramp), which would forward-bias the junction, so the well went back to VDD.
2. The pg and pcas lines between the blocks shielded by VDD instead of running over the substrate, modelled by their 150 fF of wiring to VDD. This gained 4.4, 3.2 and 4.7 dB (49.6, 45.4 and 51.0 dB). It needs the top-level routing, which is not drawn yet, so the schematic keeps the wiring to vss.
3. The NMOS cascodes at half width (w=50), halving their drain capacitance on pg. This gained 0.9 dB at every corner and cost 20 to 37 mV of saturation margin, so it was not kept.

No attempt comes within 8 dB of the row, and each cost more than it gave, so the row stays open. Reaching it would need a lower impedance at pg, for example the PMOS side as the diode of the core, which is a new core.

## Bias outputs at low resistors and -40 C

At the crossings of doc/crossings.md the bias outputs sit 22.1 % above 5 uA scaled by absolute temperature at ss, 2.7 V, -40 C with low resistors, and 21.5 % above at ff, 3.6 V, -40 C (extracted core; 22.2 and 21.4 % on the schematic), against the -20 to 20 % of ibias_ptat. I0 is VT ln(8)/R, so it follows the spread of the res_high_po unit, and the low and high sections move it by a factor of 1.33 between them. The unit's +514 ppm/K then tilts I0 6 to 7 % below a true PTAT current from -40 to 125 C. The CI corners pair low resistors with 125 C and high resistors with -40 C, where the two partly cancel (13.2 % at ff_hot, -8.2 % at ss_cold), and the crossings add them. No fix has gone in. Holding the row there would need a resistor with less spread or a trim of I0, so the case is listed in signoff/pending.

## Diffusion too far from a tap in the drawn core

The first ptat_core layout had one tap ring around each device group. Magic's full rules flagged 51 NMOS fingers of the pair (LU.2.1) and 41 PMOS fingers (LU.3), whose middles lay more than 15 um from a tap. Each row now has a tap row along both sides, tied to its ring's li, and the PMOS cascodes are four 20 um fingers each instead of two 40 um ones, so that no diffusion is farther than about 13 um from a tap.

## MIM bottom plate contact too close to the cap

A via2 on the bottom plate of the 50 x 50 um MIM sat inside the cap's own area and broke capm.8. The via was moved to the plate's rim beyond the cap layer, on the side where the generator leaves 1.7 um of metal3. That MIM later went with the deep n-well filter (see the supply rejection attempts).

## Folded Rb extracted short

Rb (w = 1 um, l = 156 um) is drawn as one res_high_po body folded in five legs. Magic measures a folded body a little short at each bend, and the result moves with the grid: legs of 31.2, 31.22, 31.225 and 31.25 um extracted as 155.12, 155.22, 156.02 and 155.37 um. The legs are 31.225 um, which extracts within 0.02% of the schematic.

## Core mirror fingers unlike its copies

The drawn mirror has four 25 um fingers a device, since five cannot share a centroid, while the schematic and every copy of I0 had five of 20 um. With the extracted core, VREF at code 0 and 27 C read 1.2296 V at every corner against 1.2281 to 1.2293 V on the schematic. The copies' VSG no longer matched the core's, which moved the out_branch copy by up to 0.3 % and the PTAT part of VREF by up to 1.5 mV. The core mirror, the out_branch copy and the five bias_out copies are now all four 25 um fingers, and the extracted core gives the schematic's VREF to 0.4 mV at every corner (1.2287 V at tt).

## Trim of a constant offset leaves a slope

Each trim code moves the tap by one unit of the string, which carries a PTAT drop. An error that scales with that drop (mirror, resistor or pnp ratios) is removed at every temperature by the code that removes it at 27 C. A constant error, such as the NMOS pair's threshold offset seen at VREF, is not: the code that cancels it at 27 C adds a PTAT slope of its own. In the trim record on the model (doc/trim_record.md), parts drawn from the untrimmed bench's spread as constant offsets reach 69.5 and 71.3 ppm/C at codes -5 and +5, two parts in 3000, while the same draws as relative errors of the drop stay below 25 ppm/C. The real split between the two has not been measured. A mismatch run of the tc bench would give it, and a pair with less offset (larger W·L) would shrink the codes that such parts need.

## DC sweep of the supply from 0 V

A DC sweep of the macro's supply from 0 to 3.6 V, meant for the datasheet's plot, needed gmin and source stepping at every point below about 2.2 V and landed on the on or the off state from one point to the next, which took 6.8 minutes at tt and showed nothing of the start-up. The plot now takes that range from a 2 ms ramp and keeps the DC sweep for 2.7 to 3.6 V only.

## Synthesis hung in CI

The first CI run of ctrl_flow stopped for over half an hour in yosys-abc, using no CPU, while the same bench ran in about a minute by hand. CI runs with TERM unset, and the bench had pointed TMPDIR into its run folder, a path of over 50 characters, and abc hangs with that pair. The bench now puts its temporary files in a short folder of its own under /tmp, which it removes on exit, and it passed in 58 s with TERM unset under a long run folder.

## Serial pin edges slower than the cell library allows

The benches drove SCK, SDI, SLATCH and RST_N through 2 kohm and 1 pF from 2 ns source edges, about 4.4 ns from 10 to 90 %, and changed SDI a quarter period after SCK's falling edge. The cell library's limit is 1.5 ns, and the die's logic launches these pins on the falling edge. The benches now use 1.5 ns source edges through 500 ohm and 0.4 pF (about 1.3 ns) with SDI and SLATCH moving on the falling edge. In the controller's SDC, an input transition of exactly 1.5 ns left four input pins 0.16 ps over the library's limit once the port wires were added, so the SDC asks for 1.4 ns.

## A plot deck that never named the supply

A plot deck that ramped its own source to a fixed 3.6 V was stopped by signoff with SIGNOFF ERROR at the corners, because the deck never used {vdd}. It now also prints VREF where the ramp passes the corner's supply, which ties it to the corner.

## Bias outputs kicked by the test switching once drawn

With bias_out drawn and extracted, testswitch_bias read 2.13 % at tt against its 2 % limit, where the schematic had given 1.15 %. The schematic carried 50 fF of estimated wire load from each output to vss, which the drawn cell drops because LVS refuses ideal elements. Those 50 fF had taken up part of the nanosecond kicks that reach the outputs at each edge of sel: the supply dips of the level shifters, through the cascodes' drain junctions to the n-well, and the test copy's 0.8 V swing, which moves pcas by up to 6 mV through its cascode's overlap. The new schematic without the loads gave 1.77 %, and the extracted wiring adds about 8 fF from pcas to every output. A 2 pF capacitor from pcas to vdd made it worse (2.27 %), since it carried the supply dips onto pcas. Each output and the test copy now has a 10 x 10 um MIM (about 0.2 pF) to vss, drawn over the top mirror row between the trunks, so it costs no area. testswitch_bias is now 0.82, 0.84 and 0.69 % at tt, ss_cold and ff_hot (extracted). The filters cost 0.45 dB of the psrr_10k stretch row at tt (38.39 to 37.94 dB, extracted), which drawing both blocks had already moved from 39.1 dB.

## A load gate bus short of its fingers

The first vref_buffer layout failed LVS with nine NMOS devices against five and a net holding one gate. The load's gate bus ran from its first finger to its fourth, because the script took one device's finger count where the row holds both devices, so four load fingers had floating gates. The bus now spans all eight.

## Facts met while drawing the buffer and the bias outputs

- Generated g5v0d10v5 fingers (nf = 1) pass Magic's full rules and KLayout's deck at a pitch of L + 0.9 um, against the L + 1.6 um of the core, with tap rows 1.0 um from the diffusion edge where a metal1 gate bus runs along the row. Adjacent rows share a tap row.
- Two 5 V n-wells on different nets need 2.0 um between them (nwell.8), which sets the gap between the pair's well on tail and the vdd well.
- The bottom gate strip of a generated finger carries the gate as well as the top one. The buffer's pair takes fb on the top strips and inp on the bottom ones, so its ABBA row needs no crossing.
- A MIM can lie over transistors and their metal1 and metal2 wiring, and both decks pass. The buffer's Cc and the bias filters sit over devices, and only metal3 under them is taken.
- res_high_po_0p69 with an even nx puts both heads at the bottom. Rz in four legs of 18.75 um extracted as 74.64 um, and in legs of 18.84 um as 75.00 um.
- signoff keeps a deck's .include of the schematics of cells that its configuration does not list, and notes them as kit devices in no layout, so a block's own configuration can take the core from its schematics.
- Values printed under one name that agree in every printed digit count once in values.csv.
- `signoff sim` with `--at ramp=10u` stops with SIGNOFF ERROR if any bench named with it does not use {ramp}, so the startup bench runs on its own there.

## RST_N shifter flipping with the data shifters

The hold falls when the RST_N shifter reads a low RST_N, so every data shifter's latch must have flipped to its input by then. A latch that flips later drives its line high from its power-up state until it does, and on su_off or sel that is a glitch of the reference or the test port. The RST_N shifter was the same circuit as the data shifters, and at tt it flipped at a VDDL of 0.941 V against their 0.924 V (ctrl_path, extracted core), an order that only the loads decided.

The RST_N shifter is now level_shift_rstn, beside level_shift in its file. Its in-low pull-down is two of the data shifters' devices in series, and its input PMOS is 4/1 instead of 2/0.5. Two things set the VDDL at which a shifter with a low input flips. At most corners it is the latch ratio, the pull-down at VGS = VDDL against the pull-up at VDD. At ss and sf, cold, it is the input PMOS, which must conduct before inb can follow VDDL. A weaker pull-down alone (one device of W = 1.5 to 3 um) moved only the first, and at sf, 2.7 V, -40 C on a 10 us ramp it still flipped 7 to 19 mV before the data shifters (a deck of the two shifters alone, not kept). The longer input PMOS moves the second.

Doubling the data shifters' pull-downs instead, to make them flip earlier, raised testswitch_bias at tt from 1.15 to 1.93 % against its 2 %, because the faster latch edges draw sharper current from VDD. The data shifters are unchanged.

The release_order bench reads the VDDL of each latch's flip and of the fall of hold under a held reset. It gives 130.7, 91.7 and 154.5 mV between the last data shifter and the hold at tt, ss_cold and ff_hot, and 102.1 mV at tt as the mean less 3 sigma of 30 mismatch samples (extracted core, schematic blocks).

At the twelve crossings of benches/crossings.toml the release_order bench gives 94.3 mV at ss_rlow_cold to 154.2 mV at ff_rhigh_hot, and control_lines reads 0 at all of them (ctrl_path, extracted core). vddl_threshold, now read where hold falls, misses its 1.2 V at fs_cold with 1.278 V. There the slow NMOS against the fast PMOS at 3.6 V puts the data shifters' flip at 1.122 V already, so a release 50 mV behind them can't stay under 1.2 V, and the data shifters would have to flip earlier, which brings back the supply kicks above. The case is listed in signoff/pending. ss_cold_3v6 is the next closest, at 1.193 V.

## Hold latch in long steps

The ctrl_path bench ran with steps of up to 500 ns. On a falling VDDL at tt the hold latch then set at 0.95 V, while vddl_low only rose at 0.86 V, and the release on the rising VDDL read 24 mV low. Steps of 100 and 50 ns agree within 5 mV on both, so the bench now holds its step to 100 ns, which takes it from 30 to about 95 s at tt.

With the CURV receiver in the macro, vddl_threshold at tt read 1.080 V against 1.053 V before, although nothing on the VDDL side changed. At 50 ns steps the bench gives 1.080 V with and without the receiver, so the 27 mV was the 100 ns step landing differently once the netlist changed. The row's margin is 120 mV at tt, and the 100 ns step stays.

## Noise analysis in ngspice

The plots of a noise run are not always named noise1 and noise2: in the noise bench, after two operating points, they came out as noise2 (spectrum) and noise3 (integrated). Right after `noise` the integrated plot is the current one, and `setplot previous` reaches the spectrum, so the bench relies on that order instead of a name. With `set sqrnoise` every figure is a power and the per-device list is signed. The kit's fully-on nfet_g5v0d10v5 then shows a tiny negative power instead of the nan that it gives as a density. At tt there are eight such devices, four NMOS of vddl_detect (xmb1n, xmhn1 to xmhn3) and the NMOS of the four inverters in trim_select that hold the trim lines. They reach VREF at most through the gates of the trim tree, and together they give -5.4e-10 of the total power from 10 Hz to 100 kHz, so the totals stand. The res_high_po unit makes thermal noise only, from its body and its two heads.

## Trimmed TC over mismatch, three attempts

Over 30 fixed-seed samples a corner, each trimmed at 27 C to its own code, the box TC in mode 0 averages 26.7, 26.8 ppm/C at tt and ss_cold with sigma 4.6, so mean + 3 sigma is 40.4 and 40.7 ppm/C against the project's aim of 30 (doc/tc_mismatch.md has the record of the landed design). A trim code moves the tap by a PTAT step, so only an error that scales with the PTAT drop is removed at every temperature. To see which errors are not, each sample's code-0 curve was split into the parts of VREF that the labelled nets give (VBE of Q3, the string's drop, the core's I0 R, its delta-VBE and the pair's VGS difference, and the buffer's offset), and each part's departure from the nominal part was fitted as a + b T/T0. Trimming the sum of the parts on the code-0 curve, with a step of one string unit, gives back the tc bench's figures exactly (26.7, 4.6, 40.4 and 35.1 ppm/C at tt). At tt the parts that a trim turns into a slope are, as constant a (1 sigma, mV at VREF):

| Part | Constant (mV) | PTAT at 27 C (mV) |
|---|---|---|
| NMOS pair, VGS mismatch times Rcor/R | 2.78 | 0.32 |
| delta-VBE of Q1 against the Q2 units, times Rcor/R | 3.59 | 3.47, anti-correlated |
| ratio of the string's drop to the core's I0 R (output copy against the core's leg, string units against R) | 1.61 | 1.07 |
| buffer offset | 0.81 | 0.06 |

Two findings change the plan's budget. The buffer's systematic offset is small at every corner (0.005, 0.04 and 0.04 mV at tt, ss_cold and ff_hot, 0.13 mV at sf, 27 C), so there is nothing to cut there. VREF at code 0 sits 3.5 mV low at sf because VBE itself moves there (see the next note). The delta-VBE term is the largest, since the kit ties each pnp unit's XTI to its saturation-current mismatch, which gives a slope of its own (0.07 mV of VBE at 27 C but 0.30 mV each of constant and PTAT part, one unit). Q1 is a single unit, so its share sets the term.

Three attempts, each on the schematic at tt with the trim done on the code-0 curve as above, against 42.4 ppm/C of mean + 3 sigma for the same 30 draws on the schematic:

1. NMOS pair W·L 1600 to 3600 um2 (w=300 l=12, still W/L = 25). The pair's constant part fell from 2.49 to 1.85 mV, and mean + 3 sigma to 40.7 ppm/C (mean 24.9, sigma 5.3). Cost: 4,000 um2 more gate in the core's p-well and 2.25 times the gate capacitance on ng.
2. Attempt 1 and every PMOS copy of I0 (the core mirror, the output copy and the five bias copies) from w=100 l=16 to w=125 l=20, the longest length the kit bins (W·L 1600 to 2500 um2, the same W/L). The ratio part fell from 1.77 to 1.41 mV and mean + 3 sigma to 38.5 ppm/C (mean 24.5, sigma 4.7). Cost: 7,200 um2 more gate over eight devices, a redraw of the core and bias_out, and 1.56 times the capacitance on pg, whose impedance already sets the supply rejection.
3. A 5x5 array at 1:24 with Q1 at the centre and R as 17 units, which raises delta-VBE from 54 to 83 mV and so cuts every loop error at VREF by a third. With the trim target at the new zero-TC point (1.2307 V) mean + 3 sigma fell to 34.8 ppm/C (mean 24.4, sigma 3.5). It is outside the specification, which asks for a 1:8 array in a 3x3.

None reaches 30 ppm/C, and none was kept. Setting every part but the delta-VBE term to zero in the split above, which is an estimate from the decomposition and not a simulation, still leaves 31.7 ppm/C at tt, so with the specification's 3x3 array at 1:8 the aim is out of reach whatever the pair, the mirrors and the buffer cost. The half step of the trim adds a PTAT residual of up to 2.45 mV on its own, which alone gives up to 6.6 ppm/C of slope on a part with no bow.

## The pnp moves with the corners

The kit's pnp_05v5_W3p40L3p40 has no corner section of its own, but its card reads two corner switches: is scales as 1/sw_func_rdp, which the resistor corners move by -14 % (high) and +19 % (low), and bf as sw_nw_rs_mult^0.95, which the transistor corners move by +28 % (ss) and -19 % (ff). VBE therefore moves with the corners, mostly with the resistor corner. One unit at 5 uA and 27 C gives 721.9 mV at tt, +3.8 mV with high resistors, +4.2 mV at ss with high resistors, -4.8 mV at ff with low resistors, -2.0 mV at sf and +0.7 mV at fs. At sf the shift is nearly constant over temperature (-3.2 mV constant and +1.1 mV PTAT in the split above), which is why VREF at code 0 sits 3.5 mV low there. The model bench fits VBE at each corner, so the model follows these shifts.

## Curvature mode, choice of the correction

The mode-0 curve bows by 3.8 mV from -40 to 125 C (18.7 ppm/C at tt, tc bench, extracted core), and the kit's pnp card has XTI = 5, so eta - 1 is about 4 at a PTAT current. Two candidates were dropped on paper. A second resistor in part of Rcor needs about 0.24 V of res_generic_nd (30 mV of res_iso_pw) for the curvature, and its ratio to res_high_po moves by -6 to +9 % at the resistor corners, which after the trim leaves 10 to 16 ppm/C of slope at ss_cold and ff_hot. A base resistor on Q3 would use beta's T^1.7, but the card scales bf by sw_nw_rs_mult, so the term moves by +28 % at ss and -19 % at ff. The correction that went in is made of the kit's pnp and res_high_po ratios only: hinge currents (a PTAT copy less VBE/rv, rectified) into the bottom of the string, and pnp units beside Q3 for the linear part.

A single hinge, tuned on a hand-made deck of the core, string and buffer (all schematic), reached 5.0 to 5.4 ppm/C at tt and 5.7 to 8 ppm/C at ss_cold and ff_hot, against 4.4 ppm/C for an ideal hinge on the tt curve. A fit of the same curve with two hinges gave 1.95 ppm/C, and two hinges sharing one sink went in: 2.42, 4.13 and 5.34 ppm/C at tt, ss_cold and ff_hot on the tc bench (extracted core). Their knees sit near 0 C and 60 C. rv is res_high_po at w = 0.69, and its width moves against the string's w = 3 by 1.3 % at ss and ff, so the knees move by about 2 K there. At w = 1.41 (four times the area) the worst corner on the hand-made deck went from 5.0 to 4.3 ppm/C, which did not pay for the area.

## Mode copies switched at their cascode gate

The first version cut the mode's I0 copies off by moving their cascode gate between pcas and vdd, a transmission gate and a pull-up. On the deck of the core, string and buffer at ss_cold with CURV high, a DC temperature sweep found the core's zero-current state at some points (VREF 0.06 V at -25 C) and other points off by 5 to 8 mV. A point that does not converge from its neighbour restarts from 0 V on every node, where the mode line reads 0 and the pull-up holds pcas at vdd, so the restart starved the core. The copies now stay biased in both modes and are cut at their cascode outputs, and the same sweep has no wrong point.

## Mode 0 leakage into the off mode devices

With the mode's devices in place and CURV low, VREF on the tc bench at tt (extracted core) was 14 uV low at 125 C, and tc_box read 18.757 ppm/C against 18.734. The rectifiers and the VGS diode sat at VGS = 0 between string nodes and nodes held at 0 V, and drew about 2 nA from the string at 125 C. Each is now joined to the string through an NMOS switch whose middle node is held at vdd in mode 0, so the switch sees a negative VGS. The difference against the branch without the mode is now at most 1.1 uV at 125 C at the three corners (deck of the core, string and buffer), and tc_box reads 18.734, 19.639 and 19.963 ppm/C again.

## Mismatch draws move with added devices

The mode adds 41 devices to out_branch. Each draws its mismatch from the run's fixed seed before vref_buffer and the blocks after it do, so every sample of those blocks changes. With CURV low the untrimmed bench gave 1.573 % at tt (3 sigma of 30 samples) against 1.560 % before. The same benches with the mode's devices left out of the netlist give 1.560 % again, so the change is in the draws and not in the circuit.

## A deck run outside signoff without its .spiceinit

A hand-made deck of the core, string and buffer at ss_cold, run by plain ngspice without the .spiceinit that signoff writes (ngbehavior=hsa among others), returned an operating point in which the NMOS cascode of the core drew 1.44 uA from pg while nothing fed pg (VREF 0.09 V). With the same .spiceinit in the run folder the deck gave the right point. Copy build/sim/*/spice/.spiceinit next to any deck run by hand.

## CURV short of the rails

The first CURV input was two inverters in out_branch, the switches on the second (cm) and the bases of Q5 on the first (cmb). With the pin short of a rail the first inverter's output sits off its rail, and Q5's base follows it: at tt a pin at 2.2 V left cmb at 22 mV and moved VREF by 12.3 mV, and at 1.8 V by 28.3 mV. The line bench showed it at the hot 2.7 V crossings, where the pin held at 2.7 V ends at 0.75 VDD as the supply sweeps to 3.6 V. The pin had no pull-down either, so an open pin had no mode. Even at the rail the bases' current through the 2 um NMOS of that inverter held Q5 about 0.3 mV above Q3, which took 0.19 mV off VREF at tt.

The receiver is now a block of its own, curv_input: a chain of ten w = 0.42, l = 8 NMOS devices with their gates at vdd as a pull-down (0.80 to 1.21 uA at the CI corners and 0.45 to 2.38 uA at the crossings, curv_pin bench), a Schmitt trigger with L = 4 input stacks, and an inverter of their own for Q5's bases at w = 40, which drops 13 to 21 uV. The trigger was sized on a hand-made deck of the receiver alone (not kept), over the five process corners, -40, 27 and 125 C and 2.7 and 3.6 V, where it switched at 51 to 58 % of VDD rising and 37 to 45 % falling. Short input stacks (L = 1) gave the same points but drew 11 to 107 uA with the pin at VDD/2, and at L = 4 that deck gave 2 to 13 uA. Through the whole macro the curv_pin bench gives 52 to 56 % rising and 36 to 45 % falling at the twelve crossings (doc/crossings.md), and 2.3 to 8.9 uA more supply current with the pin at VDD/2 at the CI corners. The block is placed last in scabgr.spice, since a block drawn before vref_buffer would move every later block's mismatch draw; with it last, the untrimmed bench's 3 sigma in mode 0 is the same to seven digits. Removing the old inverter's drop moved mode 1's VREF at code 0 and 27 C by -0.19 mV at tt, so the mode's nominal went from 1.208004 to 1.207812 V (tc bench at tt).

## An open pin driven by a current source

The first curv_pin bench modelled an open pin as the pin's 10 kohm lifted to 1e12 ohm with 100 nA of leakage into it. Without the pull-down that pin has no DC path, so the operating point put it near 100 kV, and VREF did not move at all, so the planted missing pull-down went uncaught. The leakage is now 100 Mohm to vdd, which takes an open pin without a pull-down to the rail (VREF 20.9 mV lower at tt) and leaves it at 17 to 46 mV with one.

## Block decks that place out_branch alone

When the receiver became its own block, out_branch's port curv became cb and qb. The macro's top was changed, but core_loads.spice (under the loop and core_loop benches), the model bench's branch.spice and buffer.sp still placed out_branch with the old port, and ngspice stopped with too few parameters. The plots run found it through the loop bench. Each of those decks now places curv_input after its other blocks. Grep benches/ for every instance of a subcircuit whose ports change.

## Crossings script and the mode's rows

`make crossings` failed on three forms of signoff's output that came with the mode's rows. The startup bench printed a figure line for each --at variant (curv_b = 0 and 1), a row with several values (curv_trim_step) printed a range low..high, and that row's line ends in "; 15 values", which the row pattern took as part of the corner's name. The script now reads each variant's figures under a tag, keeps a range as a pair, and ends the corner at the semicolon. It saves what signoff printed for each case, so `--from-logs` writes the document again without a rerun.

## Sign-off time

A clean clone's .ci/run of 41cfabc took 2561 s on 8 cores (run S1 below, with a few single-bench runs of this note beside it), of which the scabgr configuration's spec check took 1627 s and its faults 882 s. Two things set it.

Every operating point of the whole macro starts from scratch. Newton from the zero state fails, dynamic gmin stepping stalls at a node shunt near 9.35 nS, and true gmin stepping (the device gmin) then converges, about 2,000 iterations or 3 s at one corner. A DC sweep gains nothing. A sweep of the TRIM pins over the sixteen codes from one code source took 107 s against about 110 s for sixteen separate points, since each point failed to converge from its neighbour and fell back to the same stepping. The core with its start-up alone does the same at steps of 1e-4 C, while the core alone reached through a nodeset on pg and ng goes from point to point in 17 iterations. No bench reaches its working point through a nodeset on the core's nets, so the count of operating points is what can be cut, not their cost. The trim bench solved 34 of them for each of its 90 samples, 147 of the spec check's 211 CPU minutes.

VREF rises with the code, so the trim bench now solves code 0 in both modes, predicts each mode's code from the step, and solves the two codes that straddle the nominal in a second run of the same sample, about 7 operating points in place of 34 (trim_search_next in scabgr/measure.py). The second run must start from the first run's VREF, which shows that the sample was not redrawn. Points that did not rise with the code would make the search solve every code. The tc bench solves every code of mode 1 at 27 C, whose 15 steps it judges, and mode 0's code by the same search. The untrimmed bench had solved its first operating point twice.

Each [[fault]] reruns its row at every corner with 8 // 4 = 2 cores, so in two waves. The code-0 fault ran the model bench (about 250 s a corner) and the curvature fault the tc bench (310 s), which took 881 and 583 s. Two rows on the nominal part's code-0 VREF on the untrimmed bench now catch them. vref_code0_nominal holds mode 0 at 27 C within half a trim step of the nominal (-0.011 to 0.017 % at the three corners, 0.39 to 0.42 % with the fault), and curv_vref_code0_nominal holds mode 1 within half a step at -40, 27 and 125 C (-0.053 to 0.023 %, 1.08 to 1.23 % at 125 C with the fault). The faults' own rows still hold them too (model_vref_code0 and curv_tc_box). Each was caught in 22 and 35 s by a run of its row alone on four cores.

The faster benches give the same figures as before, every printed digit, on the same samples. Runs of `signoff sim` at tt, ss_cold and ff_hot, each with 30 samples, against the run folders of S1: 90 of 90 trim runs (both modes' error, code and trimmed VREF), 90 of 90 untrimmed runs, and the tc bench's 27 figures and the model bench's 17 at each of the three corners.

CPU time of each bench from the run folders of one sign-off run, the last file written less the first, in minutes over all its runs. S1 is .ci/run on a clean clone of 41cfabc, and S2 on a clean clone of 4087247 with an empty HOME. A run is one ngspice thread, and the same run varies by about a fifth with the machine's load.

| Bench | Runs | S1 (min) | S2 (min) |
|---|---|---|---|
| trim | 90 | 146.8 | 25.4 |
| tc | 3 | 15.6 | 12.4 |
| untrimmed | 90, then 99 | 12.5 | 9.6 |
| model | 3 | 12.3 | 13.5 |
| line | 3 | 5.2 | 5.4 |
| release_order | 33 | 5.2 | 5.7 |
| startup | 12 | 3.7 | 3.6 |
| ctrl_path | 3 | 3.6 | 4.4 |
| testmode | 3 | 2.1 | 2.6 |
| noise | 3 | 1.2 | 1.1 |
| ctrl_flow | 1 | 1.1 | 1.2 |
| testswitch | 3 | 0.7 | 0.7 |
| top | 3 | 0.6 | 0.6 |
| loop, psrr, core_loop, ctrl_sim | 13 | 0.7 | 0.7 |
| Spec check, all benches | | 211.3 | 86.9 |

| Part of .ci/run | S1 (s) | S2 (s) |
|---|---|---|
| scabgr, spec check | 1627 | 676 |
| scabgr, faults | 882 | 150 |
| scabgr_bias, scabgr_buffer and scabgr_core | 35 | 30 |
| Whole .ci/run | 2561 | 871 |

In S2 the longest fault is rstn_force_tied_high on the ctrl_path bench (149 s in two waves), then the curvature fault (40 s) and the code-0 fault (22 s). The spec check's longest runs are the model and tc benches, 279 and 265 s. The model bench's runs start only once the trim samples are done, in the order of the rows, and they end the spec check. Every row, sample, corner and fault of S1 is in S2, and S2's values.csv holds every figure of S1's unchanged, besides the two new rows.

The production test, the CURV receiver and its fault then took .ci/run on a clean clone to 1214 s on 8 cores: the spec check from 676 to 891 s and the faults from 150 to 264 s (S3, with 67 spec items and 5 faults in signoff/scabgr.toml). The production bench is about 150 s a corner, nearly all of it in its two transients through the serial port, and the curv_pin bench about 50 s. That leaves about 5 minutes of the 25 for the drawn blocks, so the estimate below is tight.

The five blocks still to be drawn each add a configuration of kind analog with DRC, LVS, extraction and one row at three corners. In S1 scabgr_buffer took 8 s, scabgr_bias 8 s and scabgr_core 16 s. The branch bench solves 32 operating points of the core, the string and the buffer's input a corner, which at the 0.5 s a point of the model bench's deck of the core and the branch is about 16 s a corner. The others are small decks, so the five add about 2 minutes. Once every block is extracted in signoff/scabgr.toml, each operating point of the macro carries the string's parasitics as well, which may add a fifth to the spec check. With both the run stays near 20 minutes, under 25. If it does not, the next to cut are the model and tc benches, whose temperature sweeps of the whole macro (up to 136 operating points each) are the spec check's longest runs.

A clean clone's .ci/run of eccd67f, with the same benches as S3, took 1960 s on 8 cores (S4): the spec check 1477 s, the faults 399 s. Every bench was about 1.7 times slower than in S3, tc 516 to 577 s a corner and model 384 to 467 s, and tc alone at tt on the idle machine afterwards took 421 s against about 310 s before, so the machine was slower. That is over the 25 minutes. The cost of a solve comes from the HSPICE compatibility mode that signoff's .spiceinit selects (ngbehavior=hsa): in it ngspice solves every point of a DC sweep from scratch as well. A current source into a diode swept over temperature in 34 points takes 490 Newton iterations with the mode and 127 without, which is why a DC sweep gained nothing above. A nodeset on the core's nets alone still does little for the whole macro (a 9-point sweep of the tc deck at tt, 58 s against 60 s), but one on every node voltage of an operating point of the same corner and sample does: the tc bench's two 34-point sweeps at ss_cold took 52 s against 260 s, with VREF at most 1.3 uV apart (at -25 C).

The command benches now write their first operating point as an ASCII raw file (deck.save_operating_point) and start their later runs of the same sample from it (deck.nodesets): the tc bench's trim points and sweeps, the model bench's sweeps of the whole macro, and the search runs of the trim and production benches (deck.trim_both_modes, which the two benches had each typed out). Every later run must still start from the first run's VREF within 1 uV (deck.same_sample). At one corner each, `signoff sim` printed the same figures to the last digit as S4's run folders: tc at ss_cold (85 s against 577 s), model at ss_cold (its macro sweeps 42 s against 364 s), production at ff_hot, and trim's 30 samples at tt. The deck benches (untrimmed, line, release_order and the transients) are single runs, which have no earlier point to start from.

.ci/run of 6c9f076 on a clean clone with an empty HOME then took 1228 s on 8 cores (S5): the spec check 828 s, the faults 332 s. Over all corners and samples the run folders of tc, model, trim and production spanned 603, 749, 1126 and 553 s, against 1652, 1297, 2802 and 773 s in S4. The untrimmed and line benches, which did not change, spanned 749 and 476 s against 1230 and 579 s, so the machine was faster again than in S4 and part of the gain is the machine's. S5's values.csv holds every figure of S4's unchanged but tc_box and tc_box_typical at tt, 18.717 against 18.734 ppm/C. At tt the nodesets help less: in the tc sweeps 31 of the 69 solves still fell back to gmin stepping (44 at ff_hot, 2 at ss_cold), and in a run of tc alone at tt the sweep points from 15 to 60 C ended up to 4.4 uV from their solution from scratch, within the run's reltol of 1e-5 (12 uV at VREF). The README and the datasheet quote 18.7 from run A, to which both round.
