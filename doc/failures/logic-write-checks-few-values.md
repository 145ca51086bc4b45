# Write-check slips that the logic bench let through

The design review found that two slips of the write checks left the logic bench at 0 failures (DR23). Planted in a copy of the logic, each passed the bench of commit 3c0dd05, 615 checks and 0 failed (Icarus 13.0, RTL): RATIO and SET_RATIO checked on bits 3:0 alone, so 0x0018 is taken as N = 8, and LOCKCFG refused only when both counts are zero.

Cause: the bench wrote a handful of bad values per register (RATIO 7 and 16, SET_RATIO 0, LOCKCFG 0, SET_INDEX 8 and 15, CTRL mode 3). None of them had legal low bits with a higher bit set, and the only bad LOCKCFG word had both counts zero.

Fix: the bench holds the checked fields as a table from the register map (register, bits, the bits the check compares, legal range). Each field is written at its lowest and highest legal value, the first illegal value on each side, each bit alone and, where the whole word is compared, every higher bit added to the lowest and highest legal value, with the other fields at their lowest and then their highest legal values. A refused CTRL word is written again with start and store, and a reload is tried at each set while that set alone is empty. After every write the bench reads back all registers and the four words of every set. The two slips are kept as patches in `tests/cases/logic/` and fail the bench at commit 96f70ea: 96 failed checks (the 48 words past the ratio field's width taken) and 8 (the four words with one zero count taken). The logic itself passes every new case, 977 checks and 0 failed, so the RTL was not changed.
