# Layout: MIM capacitors drawn smaller than asked

**Seen.** In the first cut of layout/ea.tcl, C1 (W=L=45) and C2 and C3 (W=L=31) came out of
`magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1` as 30 x 30 um, with no message from Magic.

**Cause.** The kit's generator clamps w and l to its default maxima of 30 um.

**Fix.** Pass `wmax 50 lmax 50` with the size. DRC and LVS of signoff/ea.toml pass with the
capacitors at their schematic sizes. The machine's tool notes, which the project does not edit,
do not mention the clamp.
