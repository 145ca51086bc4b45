# Leaf cells

Every leaf cell is one xschem schematic `cells/NAME.sch`, netlisted by `make cells` to
`build/cells/NAME.spice`. Most cells are written by a description script in `cells/gen/`
through the shared writer `scripts/xschem_cell.py`; a generated schematic says so in a text
line at its top. Edit the script, never the generated schematic. The other cells are drawn
by hand.

| Block | Leaf cells | Source |
|---|---|---|
| dco | snp_dco_stage, snp_dco_coarse, snp_dco_fine, snp_dco_hold, snp_dco_holdinv | `cells/gen/dco_cells.py` |
| phbuf | snp_buf_chain | `cells/gen/dco_cells.py` |
| divider, retime | snp_div_buf, snp_div_inv, snp_div_ckgen, snp_div_tspc, snp_div_psclogic, snp_div_dffs, snp_div_next, snp_div_latch, snp_div_dummy, snp_div_rtdummy, snp_div_outrep | `cells/gen/div_cells.py` |
| freqdet | snp_fd_inv1, snp_fd_inv2, snp_fd_inv4, snp_fd_inv8, snp_fd_nor2, snp_fd_nand2, snp_fd_dff, snp_fd_dffr, snp_fd_saff, snp_fd_start, snp_fd_wdelay, snp_fd_wmatch | `cells/gen/fd_cells.py` |
| pfd_tdc | snp_tdc_ckbuf, snp_tdc_dff, snp_tdc_inv1, snp_tdc_inv2, snp_tdc_inv8, snp_tdc_mutex, snp_tdc_nand2, snp_tdc_nor2, snp_tdc_pfd, snp_tdc_tap | hand-drawn |

## Generated cells

A description script lists each cell's ports and devices (name, polarity, fins, drain, gate,
source, size reason) and any extra loads. The writer places the ports in the order inputs,
outputs, inouts, vdd, vss; puts each device on a grid with `lab_pin` labels at its pins and
its size reason beside it; and writes one `code_shown` block with a 0.15 fF wire load on
every net of the cell (ports first, then nets in order of first use) and 0.02 fF per fin of
diffusion on every drain and source net other than the supplies. It refuses a bad device
entry, an unconnected port and a missing output folder.

Regenerate all generated cells (in place of a `cells-gen` make target):
`for g in dco div fd; do python3 cells/gen/${g}_cells.py || break; done && make cells`.
One script with a folder argument, for example `python3 cells/gen/div_cells.py build/cells-gen`,
writes its cells there instead of into `cells/`. `tests/test_cell_generators.py` checks
that every committed generated schematic equals its script's output byte for byte.
