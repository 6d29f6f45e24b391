# Design notes

Each entry is a failure met while building the macro, with its cause and the fix that went in. Figures are from the schematic, at the corner named.

## The pnp array ignored mult

A first VBE check with `mult=8` on one sky130_fd_pr__pnp_05v5_W3p40L3p40 gave exactly the VBE of a single unit. The kit's subcircuit does not scale its device by mult. Q2 is drawn as eight separate instances, which is also what the 3x3 layout and its mismatch need.

## The p-well junction leaked microamps

The isolated p-well of the NMOS pair was first modelled with the kit's sky130_fd_pr__model__parasitic__diode_pw2dn to VDD. In ngspice that level-3 diode carried about 7 uA in reverse at tt, which went straight into Q1 and raised I0 from 5.1 to 6.6 uA. The junction is now a 0.7 pF capacitor from the well to VDD, which is its capacitance for about 3000 um2 of well, and its leakage is left out.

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

## Diffusion too far from a tap in the drawn core

The first ptat_core layout had one tap ring around each device group. Magic's full rules flagged 51 NMOS fingers of the pair (LU.2.1) and 41 PMOS fingers (LU.3), whose middles lay more than 15 um from a tap. Each row now has a tap row along both sides, tied to its ring's li, and the PMOS cascodes are four 20 um fingers each instead of two 40 um ones, so that no diffusion is farther than about 13 um from a tap.

## MIM bottom plate contact too close to the cap

A via2 on the bottom plate of the 50 x 50 um MIM sat inside the cap's own area and broke capm.8. The via is now on the plate's rim beyond the cap layer, on the side where the generator leaves 1.7 um of metal3.

## Folded Rb extracted short

Rb (w = 1 um, l = 156 um) is drawn as one res_high_po body folded in five legs. Magic measures a folded body a little short at each bend, and the result moves with the grid: legs of 31.2, 31.22, 31.225 and 31.25 um extracted as 155.12, 155.22, 156.02 and 155.37 um. The legs are 31.225 um, which extracts within 0.02% of the schematic.
