# table_good.tcl with a value of node_wiring that is not a number
# Parasitic coefficients of the lo4band cells, fitted to Magic's extraction
# with parasitics "c", in SI units. In differential drive a node's card
# counts once to a net that the tank does not drive, twice to a net in
# antiphase and not at all to a net in phase.
#
# Inputs
#   tests/cases/calibrate/good/lo4band_core.spice, 1356 bytes, 23 lines
#   tests/cases/calibrate/good/lo4band_varactor.spice, 1459 bytes, 34 lines
#   tests/cases/calibrate/good/lo4band_bank.spice, 2020 bytes, 42 lines
#   tests/cases/calibrate/good/sizes.tcl, 372 bytes
#   MIM at the kit's typical corner, 2e-15 F/um2 and 1.9e-16 F/um with -0.025 um on each side, from PDK_ROOT/sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice and libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice

# Core wiring across the tank, differential, 35.5 fF
# Unit F, from lo4band_core, outp and outn to ibias, outn, outp, tail, vss.
# The outp to outn card counts whole and every other card half, as in series with its mirror.
set core_wiring 3.55e-14

# Core wiring on one tank node, to AC ground in differential drive, 71 fF
# Unit F, from lo4band_core, outp and outn to ibias, outn, outp, tail, vss.
# Divided by 2 tank nodes, with the outp to outn card twice on each.
set core_node_wiring 7.1e-14

# Core wiring across the tank, differential, per pair finger, 8.875 fF
# Unit F per finger, from lo4band_core, outp and outn to ibias, outn, outp, tail, vss.
# Divided by 4 pair fingers, the transistors with the gate on outp.
set core_wiring_finger 8.875e-15

# Varactor gate node's gate bars over the n-well, 1 fF
# Unit F per finger, from lo4band_varactor, net_5_1 and net_9_2 to vtune.
# Divided by 8 varactor fingers from the sizes file.
set varactor_gate_wiring 1e-15

# Coupling MIM's bottom plate with the rest of the gate node's wiring to AC ground, 0.9681 %
# Unit fraction, from lo4band_varactor, net_5_1 and net_9_2 to net_5_1, net_9_2, vbias, vss.
# Divided by 4 coupling MIMs of 10.0 um by 10.0 um from the sizes file, 826.3 fF at the kit's typical corner.
set bottom_fraction 0.0096814

# Capacitance beside each coupling MIM, from its gate node to its tank node, 9.681 %
# Unit fraction, from lo4band_varactor, net_5_1 and net_9_2 to their tank nodes.
# Divided by 4 coupling MIMs of 10.0 um by 10.0 um from the sizes file, 826.3 fF at the kit's typical corner.
set coupling_side_fraction 0.096814

# Varactor cell's wiring on one tank node, 8.5 fF
# Unit F, from lo4band_varactor, outp and outn to outn, outp, vss, vtune.
# Divided by 2 tank nodes.
set varactor_tank_wiring 8.5e-15

# Coupling straight across an off switch, 0.7 fF
# Unit F per finger, from lo4band_bank, net_20_7 to net_21_7, net_40_3 to net_41_3.
# Divided by 6 switch fingers from the sizes file.
set switch_across 7e-16

# Switch node's coupling to its gate line, 0.2 fF
# Unit F per finger, from lo4band_bank, net_20_7, net_21_7, net_40_3, net_41_3 to their gate lines t1, t2.
# Divided by 12 switch fingers, each node counting its own switch's.
set switch_gate_line 2e-16

# Switch node's wiring to AC ground beside its bottom plate and gate line, 2.614 fF
# Unit F, from lo4band_bank, net_20_7, net_21_7, net_40_3, net_41_3 to net_20_7, net_40_3, outp, vss, less bottom_fraction of each node's MIM.
# Divided by 4 switch nodes.
set node_wiring 2.6136e-1x5

# Bank's tank bars on one tank node, 4.15 fF
# Unit F, from lo4band_bank, outp and outn to net_41_3, t1, vss.
# Divided by 2 tank nodes.
set bank_tank_wiring 4.15e-15

# Capacitance beside each branch MIM, from its switch node to its tank node, 4.413 %
# Unit fraction, from lo4band_bank, net_20_7, net_21_7, net_40_3, net_41_3 to their tank nodes.
# Divided by the branch MIMs from the sizes file, 2.04 pF at the kit's typical corner.
set mim_side_fraction 0.044128
