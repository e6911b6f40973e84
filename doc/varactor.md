# lo4band varactor cell

`lo4band_varactor` is the always-on varactor pair of lo4band, and it does all of the tuning. The bank's branches only step the band. `decor size vco` sizes the pair and writes its schematic, `xschem/lo4band_varactor.sch`, and `layout/varactor.tcl` draws it in Magic from the same sizes. This guide describes the circuit, its ports, the drawing and how you check it.

## The circuit

Each side of the tank couples to the gates of a group of cap_var_lvt varactors through MIM capacitors. The gates sit at vbias through a chain of res_xhigh_po units, and the varactors' n-well sits on vtune, so the gate-to-well voltage is vbias minus vtune and the frequency rises with vtune. The outn side mirrors the outp side.

The coupling is sized against the gate node's own capacitance, at about 15 times the finger's Cmin, because past that the node's plate and wiring capacitance take back what a larger MIM adds (*Design review of the lo4band plan*, finding 34). The gate resistance is about 1 Mohm, because KVCO turns the resistors' noise on the gate into phase noise, and 100 kohm alone would give about -114 dBc/Hz at 1 MHz in band 4 (finding 32). The kit's model gives each unit about 250 kohm at tt, from its 2,000 ohm per square body at an effective width of 0.271 um and a length of 33.85 um, plus two heads of about 112 ohm.

| part | per side, as sized today | connection |
|---|---|---|
| coupling MIMs CG1 to CG5 | 5 cap_mim_m3_1 of 29.21 um by 29.21 um | top plate on outp (outn), bottom plate on the gate node gp (gn) |
| varactors CV1 to CV9 | 9 cap_var_lvt of 19 fingers of 4.81 um at L 0.18 um | gate on gp (gn), n-well on vtune, substrate on vss |
| gate resistors RG1 to RG4 | 4 res_xhigh_po of 0.35 um by 33.91 um in series | from gp (gn) through gp1, gp2 and gp3 (gn1, gn2, gn3) to vbias, body on vss |

The sizes come from `build/lo4band/sizes.tcl`, which `make sizes` writes.

| key | what it sets |
|---|---|
| varactor_units | varactor instances per side, one row each |
| varactor_vm | fingers per instance |
| varactor_w, varactor_l | finger width and length in um |
| varactor_cap_units | coupling MIM units per side |
| varactor_cap_w, varactor_cap_l | MIM unit size in um |
| gate_resistor_units | res_xhigh_po units in series per side |
| gate_resistor_w, gate_resistor_l | unit width and length in um, as the schematic and LVS give them |

The bias_resistor keys belong to the bank's switch-node resistors, and this cell does not read them.

## Ports

| port | direction | function |
|---|---|---|
| outp, outn | inout | tank nodes, on met4 |
| vtune | input | 0.4 V to 1.4 V on the varactors' n-well, on met3 |
| vbias | input | gate bias, about 1.0 V, on met2 |
| vss | ground | substrate and the p-tap rings, on met1 |

## The drawing

You draw the cell from the project root.

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/varactor.tcl < /dev/null
```

The script reads `$VARACTOR_SIZES` (default `build/lo4band/sizes.tcl`) and writes `lo4band_varactor.gds` and `.mag` into `$VARACTOR_OUT` (default `build/lo4band/layout`). It prints "varactor.tcl: wrote" with the GDS path and "varactor.tcl: Magic DRC errors" with the count from Magic's full rules. `make layout` runs it with the other three cells.

The script stops with one line when a size is missing or malformed. It names the file when the file cannot be read, and the key when a key is missing, when a unit count is not a whole number of at least 1, or when a length is not a finite number above 0. It also refuses a gate_resistor_l under 0.51 um. Magic reports a res_xhigh_po body 0.16 um longer than drawn, so each unit is drawn 0.16 um short, and the drawn body must still be 0.35 um long, the least width of poly.1a.

The outp side lies left of the cell's axis and the outn side is the same drawing mirrored about it.

| part | how it is drawn |
|---|---|
| coupling MIMs | one row of units along the top on a shared met3 bottom plate, the gate node, with their met4 top plates strapped together as the tank port |
| varactors | each schematic instance is one row of its fingers, a single n-tap stripe crossed by the gates, with an n-tap contact column between every two gates. Poly bars above and below the stripe tie the gates at both ends. The rows stand in up to five columns, two rows high today, and one n-well covers them all |
| gate and well spines | each column has a met3 gate spine on its left, tied to both gate bars of every row, which rises into the MIM row's bottom plate, and a met3 well spine on its right, tied to each row's met2 well bus, which falls to the vtune rail |
| ring | a p-tap ring with a met1 loop encloses each side's n-well, and a met1 strip joins the two rings and carries the vss port |
| gate resistor chain | at the cell's outer edge, outside the ring. The units stand side by side, 0.65 um apart, each one straight res_xhigh_po device, and li strips join neighbouring heads into a serpentine. The outermost unit's lower head drops on met2 to the vbias rail. The unit nearest the array ends in a via stack and a short met3 run into the first gate spine |

vbias runs on met2 along the bottom of the cell and vtune on met3 just above it, both across the whole width. With an odd unit count the chain ends at its top, and the met3 run meets the spine or the MIM plate above it. The gate node carries only the spines, their stubs and that short run, because every femtofarad on it narrows the tuning range. The drawing keeps every varactor finger at the schematic's W and L, so LVS matches each instance row for row.

## Checks

LVS and extraction pass on the cell. Magic's full rules report "All taps must be contacted (licon.16)" on every varactor gate, 342 of them today, and they do the same on the kit's own varactor from its device generator, while the kit's KLayout deck reports nothing on the cell. That item stands open in `signoff/pending` with a reason that starts with "tool:". `checks/magic_drc.sh` stands in for it, and passes a cell only when every Magic error is licon.16 and lies wholly on a varactor gate.

You can run the cell's checks alone with a scratch configuration, `build/proto/varactor.toml`. It holds the include line of `signoff/lo4band.toml`, `name = "lo4band"` so that the open rows of `signoff/pending` apply, and the `[[cell]]` block of lo4band_varactor from the same file. `signoff/lo4band.toml` runs the same checks on this cell among the others.

| figure | value | command |
|---|---|---|
| area | 16,361 um2 | `make test`, whose `signoff run signoff/lo4band.toml` reports lo4band_varactor.area_um2 |
| wiring capacitance | 1,531.9 fF | the same run, lo4band_varactor.wiring_fF |
| LVS | every device and the 5 ports match | the same run |
| DRC | open on licon.16 only, and no item from the KLayout deck | the same run |
| Magic errors | 342, all licon.16 on varactor gates, PASS | `make magic-drc`, which runs `sh checks/magic_drc.sh build/lo4band/layout/lo4band_varactor.gds lo4band_varactor` |
| varactor gates | 2 x 9 x 19 = 342 | the sizes |

### The gate node's capacitance

`signoff extract signoff/lo4band.toml lo4band_varactor` writes the extracted netlist to `build/extracted/lo4band_varactor.spice`. Besides the varactors and the MIMs, it holds these capacitors on each gate node. Both sides carry the same values. The hand figures were worked on the earlier drawing of 10 rows of 20 fingers and 5 MIMs of 29.1 um, which gave 89.5 fF, 127.8 fF and 369.6 fF in the same three rows.

| from gp (gn) to | extracted | hand figure from the drawn geometry |
|---|---|---|
| vss | 88.0 fF | 69.9 fF for the MIM row's met3 plate (4,458 um2 at 12.37 aF/um2 and 359.6 um of edge at 40.99 aF/um). The rest is the first gate spine, the stubs and the resistor run outside the n-well |
| vtune | 111.0 fF | not worked by hand. It is the poly, li and met1 gate bars and the spines over the n-well, 0.65 fF per finger over 171 fingers, and 0.64 fF per finger over the earlier 200 |
| outp (outn) | 372.2 fF | 356.6 fF for the met4 strap over the met3 plate (4,244 um2 at 84.03 aF/um2) and its edges |
| vbias, gp1 to gp3, the other side | under 1 fF together | |

Magic's sky130A extraction counts met4 over met3 inside each MIM's outline as well as the MIM device itself. The capm top plate lies between the two metals there, so most of the 372.2 fF from the gate node to its tank node is likely counted twice. It adds about 4 % to the coupling in every bench that runs on the extracted netlist.

To AC ground the gate node therefore holds about 199 fF of wiring and plate (88.0 fF to vss and 111.0 fF to vtune), beside the kit's 0.15 fF per finger (26 fF a side) and the varactors' own Cmin. The solve of `decor size vco` counts the plate, the kit's 0.15 fF per finger and 0.64 fF per finger of gate bars over the n-well, the figure of the earlier drawing (guide *decor size vco*, section The varactor pair's coupling).

`tests/tank_layout.test` draws the cell from the copy of the sizes in `tests/cases/tank_layout/sizes.tcl` and from broken copies. It checks that a good drawing reports only licon.16, once per varactor gate, and that a missing, garbled or out-of-range size stops the script.
