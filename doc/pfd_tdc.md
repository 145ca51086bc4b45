# pfd_tdc

The block measures the time between the reference edge and the feedback edge. Two D flip-flops with D tied high form the phase-frequency detector, and their outputs (up from ref, dn from fb) start and stop a 16-tap delay line. The earlier of up and dn starts the line through a NOR gate, and the later one clocks 16 sample flops, one on each tap, through a NAND gate and a 32-fin clock buffer. A cross-coupled NAND arbiter on up and dn decides which came first, and a sign flop takes its output on a delayed copy of the sample clock. Six inverters after the sample clock then reset both PFD flops, so the line flushes and the outputs hold until the next later edge.

Each tap is a 16-fin slvt inverter followed by an 800 Ω resistor. The resistor's part of the delay moves only with rscale and cscale, which narrows the spread of the step from ss to ff to 1.6. A plain inverter line spreads 2.2 to 1 on this kit, and no size of it gives both the step at ss and the range at ff. The sample flops have a clocked-inverter master whose PMOS stack is three times the NMOS stack, so rising and falling taps have the same setup (within 1 ps in a setup sweep at tt). The flop inverts, so the even taps of the line (rising when passed) go out through an inverter and the output is a thermometer: tdc[i] = 1 when the start edge had passed tap i+1 when the later edge arrived.

An unsampled tap and the sizes of the start NOR and the stop NAND put the first code edge one step from zero, so a zero-error input reads taps 0 with either sign, as the mid-rise reading d = sign·(2·taps + 1) expects. Enable low holds both PFD flops in reset. The block holds 492 devices.

## Ports

| Port | Direction | Function |
|---|---|---|
| ref | in | reference clock, 312.5 MHz; one 1-fin inverter |
| fb | in | retimed feedback; one 1-fin inverter |
| enable | in | low holds the PFD in reset |
| tdc0..tdc15 | out | thermometer of passed taps, LSB first; 2-fin drive |
| sign | out | 1 when ref came first (fb late, DCO slow) |
| vdd, vss | supply | 0.7 V |

The outputs settle within 300 ps of the later edge and hold until the next later edge, so the logic can take them on the falling edge of ref.

## Bench

The TDC rows come from the model bench's TDC sweep (`benches/model.py`, deck `benches/model_tdc.sp`, measurement in `model/block_fits.py`), the same sweep that gives the model its staircase (Model bench, Runs and fits). The deck drives ref and fb through kit buffers from PWL sources with 15 ps edges, and enable, which rises once 2 ns before the first counted edge, from its source through 50 Ω. Every output carries 1 fF of wire and the logic's input as a kit inverter's Liberty A-pin capacitance (0.62 fF, INVBUF RVT at TT), both scaled with cscale. The Liberty's pin capacitance moves the other way over process (0.579 fF in the SS and 0.684 fF in the FF library, both at 25 °C), so at ss the deck's 0.68 fF is about 0.10 fF high and at ff its 0.56 fF about 0.13 fF low, beside the 1 fF of wire; between the kit inverters and these capacitors no tap word, sign or settle flag of the 85 cycles moved at any corner. The transient ends just after the falling ref edge of the last counted cycle. The fb period is one step longer than the reference period, so a transient steps the offset by that step a reference cycle; the deck's `step`, `first` and `cycles` set the step, the first offset and the length.

The sweep runs as four transients side by side, each holding one of the model bench's slots: the rows' sweep of −126 ps to +126 ps in 3 ps steps as three parts of 29, 28 and 28 counted offsets, and a part of 20 offsets 1 ps apart from −9.5 to +9.5 ps for the staircase, on the half picosecond as the model's former staircase had them. Each part but the first begins with one cycle at the offset before its own, which no figure reads, since the sample flops' first clock from their start-up state moves the margins by about 0.14 ps (the second by about 0.013 ps). The bench checks each part's cycle count and that every cycle lies within 1 ps (0.7 ps in the 1 ps part) of its planned offset, and joins the 3 ps parts in order. The rows' figures come from those 85 offsets alone, as before, and the 1 ps part's bubbles, wrong signs and unsettled outputs are printed beside them. The staircase takes the 1 ps part within ±9.5 ps and the 3 ps sweep beyond it: on a grid through zero its sign threshold would read half a step off, which moves the model's σ (failure note on the model bench's CPU, One TDC sweep). The measurement reads every output at the falling ref edge, checks that it had settled 300 ps after the later edge, and finds the code edges on each side from the offsets measured at the block pins. The bench writes the transfer plot (every reading of the four parts) into its run folder at every corner, titled with its corner, the schematic and the commit, and counts the four parts' CPU in its own `cpu_s`, the longest of them in its chain. `benches/model.py --tdc-only --corner C` runs the sweep alone.

| Figure | Meaning |
|---|---|
| step_ps | mean step, the larger of the two sides (fb late, fb early) |
| step_min_ps | mean step, the smaller side |
| range_ps | offset of the last code edge, the smaller side |
| dnl_max_lsb | largest code width error; the 3 ps sweep resolves about ±0.5 LSB |
| missing_codes | codes 0 to 16 never read, both sides |
| bubbles | readings that are not a thermometer |
| sign_errors | wrong sign at 0.5 ps or more from zero |
| settle_errors | outputs not settled 300 ps after the later edge, or changed before the logic takes them |
| zero_taps | taps read at the offset nearest zero |
| offset_ps | half the difference of the first code edges (fb late minus fb early) |

## Results

Figures come from the model bench's TDC sweep on commit acbfe9d through `signoff sim signoff/snipe.toml model --corner C` at each corner, one corner at a time (schematic, transistors, wscale 1), on a machine shared with other runs, and the clean-clone `.ci/run` of commit ea43293 gave the same figures at every corner. The three 3 ps parts are the runs of the former tdc bench, and every figure is that of its runs on commit 64d2df5 (failure note on the tdc bench's CPU, one warm-up cycle) to the printed digit, in the last column. The limits are the architecture's budgets (step ≤ 8 ps at ss, range ≥ 64 ps at ff). A figure is held to the scatter that the step control leaves on the offsets measured at the block pins, up to 0.33 ps from one run's start to another's with every tap word, sign and settle flag the same: 0.05 ps on the steps, 0.33 ps on the range and the offset, and 0.15 LSB on the DNL; the counts may not move.

| Figure | tt | ss | ff | 64d2df5, tt; ss; ff |
|---|---|---|---|---|
| step_ps | 5.624 | 7.209 | 4.625 | 5.624; 7.209; 4.625 |
| step_min_ps | 5.423 | 7.207 | 4.426 | 5.423; 7.207; 4.426 |
| range_ps | 88.83 | 115.6 | 70.89 | 88.83; 115.6; 70.89 |
| dnl_max_lsb | 1 | 0.7201 | 1.027 | 1; 0.7201; 1.027 |
| missing_codes | 1 | 0 | 1 | 1; 0; 1 |
| bubbles | 0 | 1 | 0 | 0; 1; 0 |
| sign_errors | 0 | 0 | 0 | 0; 0; 0 |
| settle_errors | 0 | 6 | 0 | 0; 6; 0 |
| zero_taps | 0 | 0 | 0 | 0; 0; 0 |
| offset_ps | 1.508 | 1.537 | −2.8e-7 | 1.508; 1.537; −2.8e-7 |
| the 1 ps part (−9.5 to +9.5 ps): bubbles, wrong signs, outputs not settled | 0, 0, 0 | 0, 0, 1 | 0, 0, 0 | |
| CPU of the four parts (s) | 249, 216, 237, 148 | 253, 254, 238, 169 | 235, 208, 206, 133 | |

`benches/model.py --tdc-only --corner tt` (the sweep alone, the bench's own header and netlist, commit d3e0c81) printed the same tt figures and staircase in 865 s of CPU (41.4 units), its longest part 249 s.

The step meets its budget at ss and the range at ff. Two faults stay open. At tt code 2 is never read with fb late (code 1 spans 9.0 to 15.6 ps), which gives the DNL of 1 LSB, and ff also misses one code. At ff the 3 ps sweep spacing is two thirds of a step, so a code narrower than 3 ps can be skipped by the sweep alone. At ss an output is still moving 300 ps after the later edge in 6 of 85 cycles, although every code read at the falling ref edge is right: in four it is the boundary tap's flop (80 to 90% of the swing), and in two the sign output, which at ss changes about 0.3 ns after the later edge, at 0 ps and at −126 ps, where the first counted cycle takes the sign flop from its start-up state. The 1 ps part shows the same at +0.5 ps at ss, where the sign output is still moving 300 ps after the later edge; at −0.5 ps and from ±1.5 ps out it had settled. The sign was right at every offset of 0.5 ps or more, and at exactly zero it read 1 with taps 0. The metastability window of the arbiter has not been measured yet, and the 1 ps part does not resolve it. The sweep takes 780 to 910 s of CPU a corner in these runs, 40 to 48% of the model bench's (SNIPE model bench, Run time), and its longest part 235 to 254 s, outside the bench's longest chain; the CPU follows the block's devices at the deck's step control, and the failure note on the tdc bench's CPU records the settings tried against it.

The plot is the one that the tdc bench wrote at tt in the clean-clone `.ci/run` of commit cdb994f (its title names the run).

![transfer at tt](plots/tdc_transfer_tt.png)

