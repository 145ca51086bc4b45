# Divider and retime

The divider counts the DCO tap ph0 and gives `fb_div`, one clk period high, once every N
periods (N = 8 to 15), and `clk_sd` = clk/4 for the sigma-delta. `retime` resamples `fb_div`
on a DCO phase, so the feedback edge `fb` carries only one flop delay and no divider delay.
Both are schematic leaf cells on the kit's RVT devices, joined in `blocks/divider.sp` and
`blocks/retime.sp`.

## Design

A single inverter pair (`snp_div_buf`, one fin then three) takes ph0, so the ring node sees
two fins of gate. It drives four 9-transistor TSPC flops: the two of the prescaler, the
output flop and the first toggle of `clk_sd`.

The prescaler flops a and b follow a+ = not(a + b·m) and b+ = a, so a prescaler cycle lasts
two clk periods, or three when m is high at the edge where b is high (the decision edge).
A 3-bit counter c of static master-slave flops runs on the rising edge of b. It loads
P = (n3 n2 n1) when c ≤ 1 and counts down otherwise, so an output period holds P prescaler
cycles, and the first of them, right after the load, is stretched when n0 = 1. The period
is therefore 2P + n0 = N.

Two latches, open while b is low, hold m = n0·(c ≤ 1) and z = (c = 2) from before each b
edge. The output flop samples nand(z, b), so `fb_div` rises on the clk edge after b rises in
the cycle where c = 1 and falls one period later. Both the decision and the output flop thus
get two clk periods from the counter. With one period, the counter delay of 167 ps at ss
missed the output flop (see the failure notes).

The counter is clocked by b, not a, because a 9-transistor TSPC output that stays high
across a clock edge dips while its second stage discharges. The inverted output of a stays
high across the decision edge of every stretched cycle, and that dip would clock the
counter twice. b, the output flop and the toggles never hold a high output across an edge.

## Restart

While `restart` is high, the prescaler is reset synchronously (a = 1, b = 0 at every clk
edge) and the counter is held at c = 0 by level, since its clock b stops with the prescaler.
`fb_div` stays low. The ring keeps running for one reference cycle after `restart` rises,
which is many clk edges, and is then parked by `hold`. `restart` falls while the ring is
parked, and the clk edges are then counted from the first rising edge after the fall
(edge 1), which takes b high and loads the counter.

`fb_div` rises t_co after rising clk edge N, counted from edge 1, and then after edges 2N,
3N and so on. With the architecture's divider tap, edge 1 comes one DCO period after
release, so `fb_div` rises at N·T_dco + t_co after release. The bench releases `restart`
half a clk period (107 ps) before edge 1 after a low park, and one period before it after a
high park (ph0 then falls first), and every ratio counts right at every corner. The ratio
inputs must change only while `restart` is high.

## Retime

`retime` is an input inverter, one TSPC flop and the output pair `snp_div_fbbuf` (two fins
then six), clocked through the same inverter pair as the divider. The output pair is twice
the divider's, so that `fb` reaches the PFD with an edge close to that of ref from the kit
clock buffer: the loop rests where the PFD's decision flips, and that point follows the
difference of the two edges (Loop bench: earlier runs, PFD input edges). It is tapped on ph7,
seven eighths of a period after ph0.
`fb_div` is valid from t_co to t_co + T after a ph0 edge, with t_co from 46 ps (ff) to
102 ps (ss), so the sampling edge must sit late enough for ss at the top frequency and
early enough for ff, where `fb_div` falls soonest. The table gives the time from the `fb_div`
edge to the sampling edge (setup side) and from the sampling edge to the fall of `fb_div`
(hold side) for the three candidate phases. The ph6 columns were measured, and moving the tap by
one phase moves both by exactly T/8 (the ff run on ph7 gave 138 / 72 ps).

| Corner, frequency | ph5 setup / hold (ps) | ph6 setup / hold (ps) | ph7 setup / hold (ps) |
|---|---|---|---|
| ss, 4.6875 GHz | 26 / 179 | 53 / 152 | 80 / 126 |
| ff, 4.6875 GHz | 84 / 126 | 111 / 99 | 138 / 72 |

ph5 leaves too little setup at ss, and ph7 gives the largest worst case of the three (72 ps
on the hold side at ff, where the flop needs almost none, and about 70 ps of setup at ss and
4.92 GHz). At 2.5 GHz every margin is larger.

The core (`pll_core`) and the loop bench still tap the retime on ph5, which this table shows
short of setup at ss; moving the core to ph7 shifts the loop's restart offset and is open.
With somewhat heavier wire loads than the stated ones it gives no `fb` at ss near 4.6875 GHz,
since `fb_div` then rises inside the flop's setup time and its one-period pulse ends before
the next ph5 edge.

## Cells for other blocks

| Cell | Ports | Use |
|---|---|---|
| `snp_div_dummy` | `clk vdd vss` | divider clock input load (inverter pair and the gates of four flops), on the seven other phases |
| `snp_div_rtdummy` | `clk vdd vss` | retime clock input load (inverter pair and one flop), on the seven other phases |
| `snp_div_outrep` | `in out vdd vss` | replica of clk to `fb_div` for the race's reference side: the input pair, the output flop's rising path with its data held at the firing value, and the output pair |

The replica's rising edge matches the divider's clock-to-output within 1 ps at every corner
(`replica_error_ps` below). Its falling edge is a plain inverter chain and is not matched.

## Ports

| Port | Direction | Function |
|---|---|---|
| `clk` | in | DCO ph0, 2.5 to 4.92 GHz |
| `n0`..`n3` | in | ratio N, binary, LSB first; static, changed only while `restart` is high |
| `restart` | in | synchronous restart, active high, from freqdet |
| `fb_div` | out | rises once every N clk periods, high for one period |
| `clk_sd` | out | clk/4, free running, 50% duty |
| `d` (retime) | in | `fb_div` |
| `clk` (retime) | in | DCO ph5 in `pll_core`, ph7 in the divider bench |
| `fb` (retime) | out | `fb_div` resampled on the `clk` phase |

## Results
All figures come from the divider bench on the schematic netlists (transistors), one run
per row: a kit buffer drives the divider at the stated frequency and the retime flop on the
tap phase, N steps through 10, 8, 15, 9, 14, 11, 13 and 12 with a restart and a park
between ratios (two of the parks last 3.2 ns, one reference period), and the outputs drive
kit buffer inputs and 1 fF wires. The CPU time is that of the single ngspice run.

| Corner | Frequency | Tap | count_errors | clk_sd_errors | retime_errors | clk_to_out_ps | retime setup / hold (ps) | retime_delay_ps | replica_error_ps | divider / retime power (µW) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4.6875 GHz | ph7 | 0 | 0 | 0 | 67.9 | 115 / 93 | 61.2 | 0.35 | 38.1 / 4.5 | 9.9 |
| ss | 4.6875 GHz | ph6 | 0 | 0 | 0 | 101.6 | 53 / 152 | 90.6 | 0.54 | 35.3 / 4.1 | 8.9 |
| ss | 4.92 GHz | ph7 | 0 | 0 | 8 (bench window) | 101.6 | 71 / 124 | 91.2 | 0.60 | 37.0 / 4.3 | 9.8 |
| ff | 4.6875 GHz | ph6 | 0 | 0 | 0 | 46.3 | 111 / 99 | 41.9 | 0.52 | 41.8 / 5.2 | 10.2 |
| ff | 4.6875 GHz | ph7 | 0 | 0 | 0 | 46.3 | 138 / 72 | 41.9 | 0.52 | 41.8 / 5.0 | 9.2 |

clk_to_out_ps is the time from the clk edge at the divider pin to `fb_div`, both at half
supply, and it varies by less than 1 ps over the ratios, so it is the value to place on
the race's reference side. The ss rows at 4.6875 GHz on ph7 and at 4.92 GHz after the
window fix were not run. The 4.92 GHz row counted every ratio, and its eight retime errors
were a count window in the bench that closed before the late `fb` edge (see the failure
notes), while every `fb` edge came 91 ps after its sampling edge.

Power is far below the architecture's budget (1.3 mW divider, 0.3 mW retime), because the
devices and wires here carry only the stated loads.

### With the fb output pair

The rows above come from the retime with the divider's output pair (`snp_div_buf`, one fin
then three). The rows below are the same bench at 4.6875 GHz on ph7 with `snp_div_fbbuf`
(two fins then six), commit e8834e7, through `signoff sim` (transistors). Only the retime's
clock-to-output moves, 4.6 ps earlier at tt, about 7 ps at ss (against the ph6 row) and
2.9 ps at ff. The setup and hold margins are set at the flop's input and do not move, and
the replica copies the divider's output pair, which is unchanged.

| Corner | count / clk_sd / retime errors | clk_to_out_ps | retime setup / hold (ps) | retime_delay_ps | replica_error_ps | divider / retime power (µW) |
|---|---|---|---|---|---|---|
| tt | 0 / 0 / 0 | 67.9 | 114.9 / 93.2 | 56.6 | 0.35 | 38.1 / 4.5 |
| ss | 0 / 0 / 0 | 101.6 | 79.5 / 125.5 | 83.8 | 0.54 | 35.3 / 4.2 |
| ff | 0 / 0 / 0 | 46.3 | 137.6 / 72.3 | 39.1 | 0.52 | 41.8 / 5.1 |

The ss row on ph7 at 4.6875 GHz is new; its margins lie between the ph6 row above and the
4.92 GHz row, as the tap table predicts. Each run took 19 to 20 minutes of CPU, with the
machine shared by other runs, twice the rows above; the cause is not traced.

### Run time

The bench (benches/divider.py) runs the deck's eight segments as two transients side by
side through the run pool: N = 10, 8, 15 from the start, and 9, 14, 11, 13, 12 from clock
period 95, each with its sources shifted by `td`, its own restart, and the deck's windows;
the second run, 163 clock periods, is still a shorter chain than the model bench's longest. A run
starts where the whole schedule has passed a multiple of four clk edges, since restart does
not clear the clk_sd flops and the clk edge delay follows their phase (67.67 or
68.16 ps at tt). The bench joins the runs' figures (error counts summed, the mean delay over
all timed edges, the worst margin of any run, the power from the first run) and prints
`cpu_s` (every run and the join) and `cpu_chain_s` (the longest run and the join). Alone the deck
runs the whole schedule. It runs
with KLU and a step limit of 120 steps a clock cycle, and the two clocks are pulse sources.
The DCO stand-in's run and park controls come from their sources through 50 Ω, since they
switch only while the clock rests at its parked level and never reach a block pin. The ratio
inputs n0 to n3 come from their sources through 50 Ω as well, since they switch only while
restart holds the divider. After each restart the clock runs two periods (low park) or two
and a half (high park) before it is parked, the short parks last 1.75 periods and the two long
ones 14.75, so the schedule is 258 clock periods and the two runs 262. The runs below are of
commit 5053050 through `signoff sim` (schematic, transistors), with the machine shared by other
runs (yardstick 51.3 s alone).

| Corner | count / clk_sd / retime errors | clk_to_out_ps (min, max) | retime setup / hold (ps) | retime_delay_ps | replica_error_ps | divider / retime power (µW) | cpu_s / cpu_chain_s (yardstick units) |
|---|---|---|---|---|---|---|---|
| tt | 0 / 0 / 0 | 67.9749 (67.668, 68.16) | 114.829 / 93.23 | 56.746 | 0.35 | 38.107 / 4.5485 | 9.5 / 5.9 |
| ss | 0 / 0 / 0 | 101.657 (101.27, 101.89) | 79.448 / 125.549 | 83.89 | 0.54 | 35.5176 / 4.18761 | 8.5 / 5.5 |
| ff | 0 / 0 / 0 | 46.4248 (46.17, 46.58) | 137.547 / 72.337 | 39.19 | 0.54 | 41.8111 / 5.05928 | 9.9 / 6.4 |

Every delay and margin is held to 0.15 ps, under a tenth of the smallest margin to a limit
(the 2 ps replica row); from three runs to two they moved by 0.01 ps at most.
