# lo4band varactor cell

`lo4band_varactor` is the always-on tuning varactor of lo4band. It is the only part of the tank that tunes in band 4, where both bank branches are off. `decor size vco` sizes it and writes its schematic, `xschem/lo4band_varactor.sch`, and `layout/varactor.tcl` draws it in Magic from the same sizes. This guide describes the circuit, its ports, the drawing and how you check it.

## The circuit

Each side of the tank couples to the gates of a group of cap_var_lvt varactors through MIM capacitors. The gates sit at vbias through a res_xhigh_po resistor, and the varactors' n-well sits on vtune, so the gate-to-well voltage is vbias minus vtune and the frequency rises with vtune. The outn side mirrors the outp side.

| part | per side, as sized today | connection |
|---|---|---|
| coupling MIMs CG1 to CG4 | 4 cap_mim_m3_1 of 26.06 um by 26.06 um | top plate on outp (outn), bottom plate on the gate node gp (gn) |
| varactors CV1 to CV11 | 11 cap_var_lvt of 19 fingers of 4.95 um at L 0.18 um | gate on gp (gn), n-well on vtune, substrate on vss |
| gate resistor RGP (RGN) | res_xhigh_po of 0.35 um by 13.58 um | from gp (gn) to vbias, body on vss |

The sizes come from `build/lo4band/sizes.tcl` (keys varactor_units, varactor_vm, varactor_w, varactor_l, varactor_cap_units, varactor_cap_w, varactor_cap_l, bias_resistor_w and bias_resistor_l).

## Ports

| port | direction | function |
|---|---|---|
| outp, outn | inout | tank nodes, on met4 |
| vtune | input | 0.4 V to 1.4 V on the varactors' n-well, on met3 |
| vbias | input | 1.0 V for the gate nodes, on met2 |
| vss | ground | substrate, the p-tap rings, on met1 |

## The drawing

You draw the cell from the project root.

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/varactor.tcl
```

The script reads `$VARACTOR_SIZES` (default `build/lo4band/sizes.tcl`) and writes `lo4band_varactor.gds` and `.mag` into `$VARACTOR_OUT` (default `build/lo4band/layout`). `make layout` runs it with the other three cells. It stops with a line naming the key when a size is missing or a unit count is not a whole number of at least 1.

The outp side lies left of the cell's axis and the outn side is the same drawing mirrored about it. Each side has three layers of function from top to bottom.

| part | how it is drawn |
|---|---|
| coupling MIMs | one row of units on a shared met3 bottom plate, the gate node, with their met4 top plates strapped together as the tank port |
| varactors | each schematic unit is one row of its fingers, a single n-tap stripe crossed by the gates, with an n-tap contact column between every two gates. Poly bars above and below the stripe tie the gates at both ends. The rows stand in up to five columns, and one n-well covers them all |
| gate and well spines | each column has a met3 gate spine on its left, tied to both gate bars of every row, which rises into the MIM row's bottom plate, and a met3 well spine on its right, tied to each row's met2 well bus, which falls to the vtune rail |
| ring | a p-tap ring with a met1 loop encloses each side's n-well; a met1 strip joins the two rings and carries the vss port |
| gate resistor | outside the ring, with its top joined on met3 to the first gate spine and its bottom on the met2 vbias rail |

vbias runs on met2 along the bottom of the cell and vtune on met3 just above it, both across the whole width. The drawing keeps every varactor finger at the schematic's W and L, so LVS matches each unit row for row and the extracted varactors have the same gate resistance as the devices that `decor size vco` characterised.

## Checks

`signoff run signoff/lo4band.toml` runs DRC, LVS and extraction on the cell. LVS and extraction pass. Magic's full rules report "All taps must be contacted (licon.16)" on every varactor gate, 418 of them today, and they do the same on the kit's own varactor from its device generator, while the kit's KLayout deck passes the cell. That item stands open in `signoff/pending` with a reason that starts with "tool:". `make magic-drc` stands in for it. It runs `checks/magic_drc.sh`, which passes a cell only when every Magic error is licon.16 and lies wholly on a varactor gate.

| figure | value | source |
|---|---|---|
| area | 12,886 um2 | `signoff run signoff/lo4band.toml`, lo4band_varactor.area_um2 |
| wiring capacitance | 1,283.6 fF | `signoff run signoff/lo4band.toml`, lo4band_varactor.wiring_fF |
| Magic errors | 418, all licon.16 on varactor gates | `make magic-drc` |
| varactor gates | 2 x 11 x 19 = 418 | the sizes |

`tests/tank_layout.test` draws the cell from a copy of the sizes and from broken sizes, and checks that a good drawing reports only licon.16, once per varactor gate, and that a missing, garbled or out-of-range size stops the script.
