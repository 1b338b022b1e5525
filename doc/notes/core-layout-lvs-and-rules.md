# Drawing the core: rule findings and the LVS of the leaves

## How LVS finds the blocks

The sign-off reads circuits/lofic_core.spice as the core's schematic and follows its
`.include` lines to the pixel, feedback, injector and sink files, flattening them under
their instance names (xpix/sfs, xfb/ngt and so on). The core's configuration therefore
lists lofic_core alone; the leaves need no entry and no layout of their own.

## LVS in the whole run

`signoff extract` matches the drawn core, but the LVS check of `signoff run` refuses the
schematic because the leaves still hold their estimated wire loads (cw_*, cwell, cb5,
cb8), which are ideal capacitors that no layout can match. Once drawn, the extraction
supplies those loads, so the leaves should drop them.

In a scratch copy with the wire loads deleted, the check went one step further and
found five devices that met their nets only through a well or the substrate:

- YCL, the sink's lower output device and both injector NMOS had their sources at VSS
  tied only to their own guard rings. We added an m2 VSS line under row 1 with a drop
  from each.
- The follower's drain reached VDD2 only through the reset PMOS well. We added an m1
  drop from the drain to the VDD2 line.

After that the scratch copy matched: 41 devices and 23 ports.

## Rule findings

| Finding | Rule | Fix |
|---|---|---|
| Neighbours sharing one guard ring side: HV n-implants 0.68 um apart | hvntm.2, 0.7 um | 0.4 um between rings |
| Neighbours with abutting rings: li and contacts of the two rings 0.12 um apart | li.3, licon.2 | as above |
| PMOS wells 1 um from the island's ring well | nwell.8, 2 um between HV wells | wells joined to the ring |
| One tap at the end of the 23 um NG2 stack | LU.2.1, n-diffusion under 15 um from a p-tap | the tap moved between the base and the trim segments |
| NG2 well window 1.7 um high | nwell.8, 2 um between HV wells | window 2 um high |
| Drop stubs beside the strip ends of close neighbours | met1.2 | jumpers over the whole strip overlap |
| Via stack on the CSX track | met3.6, 0.24 um2 | 0.5 um m3 pad |

Moving the injector drivers into row 1 keeps their n-well 4.8 um from the feedback
island (4.5 um needed), and moving the array beside the island took the core from
2438 um2 to 1695 um2; the NG2 tap in the middle of the stack made it 1712 um2.

Figures: `signoff run signoff/lofic_core.toml --only drc -j 2` for each rule row, and
`signoff run signoff/lofic_core.toml --only lvs` in the scratch copy.
