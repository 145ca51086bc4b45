# Leaf cells

Every leaf cell is one xschem schematic `cells/NAME.sch`, kept by hand, and `make cells`
netlists it to `build/cells/NAME.spice`. Each device carries its size reason in a text beside
it. Pull-up stacks are drawn over pull-down stacks, with vdd at the top, vss at the bottom,
inputs on the left and outputs on the right; nets join by name through `lab_pin` labels at
the device pins. Pass devices and capacitors sit in the rows between the stacks. A cell of many
gates is drawn gate by gate, in bands, with a title over each gate.

One `code_shown` block in each cell holds its own loads: 0.15 fF of wire (times `cscale` and
`wscale`) on every net other than the supplies, 0.02 fF of diffusion per fin (times `cscale`)
on every drain and source net other than the supplies, and any extra load named in the cell.
A device added or moved to another net changes these lines as well.

| Cell | Function | Sizes (fins) | Used in |
|---|---|---|---|
| snp_inv1 | inverter | 1 | pfd_tdc input, enable and reset-delay inverters, freqdet fb buffer, detector bench loads |
| snp_inv2 | inverter | 2 | pfd_tdc input, up, dn and output inverters, freqdet local logic |
| snp_inv8 | inverter | 8 | dco hold_b, freqdet hold drivers, pfd_tdc up and dn drivers |
| snp_dco_stage | ring stage, main inverters and cross-coupled latch | 40, latch 14 | dco |
| snp_dco_coarse | seven binary capacitors, bottom-plate switches | 1.41 to 81.8 fF, switches 1 to 55 | dco |
| snp_dco_fine | seven binary capacitors, bottom-plate switches | 0.131 to 3.78 fF, switches 1 to 4 | dco |
| snp_dco_hold | hold pair | 56 each | dco |
| snp_buf_chain | phase buffer, four inverters | 3, 10, 30, 90 | phbuf |
| snp_div_buf | clock input pair | 1, 3 | divider, retime |
| snp_div_fbbuf | fb output pair | 2, 6 | retime |
| snp_div_inv | inverter, pull-up drain on vdd | 1 | retime |
| snp_div_ckgen | local ck and ckb | 1, 3, 3 | divider |
| snp_div_tspc | TSPC flop, output qn | 1 and 2 | divider, retime |
| snp_div_psclogic | prescaler logic | 1 and 2 | divider |
| snp_div_dffs | static flop with set | 1 and 2 | divider |
| snp_div_next | counter next-state logic | 1 to 3 | divider |
| snp_div_latch | static latch, open while ck low | 1 and 2 | divider |
| snp_div_dummy | clock input pair with the clock load of four flops | 1, 3, loads 12 and 16 | pll_core, dco and detector benches |
| snp_div_rtdummy | clock input pair with the clock load of one flop | 1, 3, loads 3 and 4 | pll_core, dco and detector benches |
| snp_div_outrep | replica of clk to fb_div | 1 to 12 | freqdet |
| snp_fd_inv4 | inverter | 4 | freqdet restart driver |
| snp_fd_nand2 | NAND | 2 up, 4 down | freqdet |
| snp_fd_nor2 | NOR | 4 up, 2 down | freqdet |
| snp_fd_dff | static flop, rising edge | 1 and 2 | freqdet |
| snp_fd_dffr | static flop with asynchronous reset | 1 to 4 | freqdet |
| snp_fd_saff | sense-amplifier flop | 1 to 4 | freqdet window pair |
| snp_fd_start | replica of the hold device and ring node: hold pin load, one-eighth hold nmos, ring node as R into gate load | 7 to 24, 7 kΩ | freqdet |
| snp_fd_wdelay | window delay, R into gate load | 2 and 4, 46.4 kΩ | freqdet |
| snp_fd_wmatch | window delay without the RC | 2 | freqdet |
| snp_tdc_ckbuf | sample clock buffer | 32 | pfd_tdc |
| snp_tdc_dff | static flop, rising edge | 1 to 6 | pfd_tdc |
| snp_tdc_mutex | sign arbiter | 1 and 2 | pfd_tdc, freqdet race |
| snp_tdc_nand2 | NAND | 4 up, 8 down | pfd_tdc |
| snp_tdc_nor2 | NOR | 4 up, 8 down | pfd_tdc |
| snp_tdc_pfd | PFD flop | 1 to 4 | pfd_tdc |
| snp_tdc_tap | delay-line tap, slvt inverter and 800 Ω | 16 | pfd_tdc |

Every pull-up of the divider cells has its drain on vdd and its source on the output, so
snp_div_inv is a netlist of its own beside snp_inv1.
