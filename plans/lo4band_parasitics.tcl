# DECOR wrote this file (decor calibrate build/extracted -out plans/lo4band_parasitics.tcl -sizes build/lo4band/sizes.tcl); do not edit
# Parasitic coefficients of the lo4band cells, fitted to Magic's extraction
# with parasitics "c", in SI units. In differential drive a node's card
# counts once to a net that the tank does not drive, twice to a net in
# antiphase and not at all to a net in phase.
#
# Inputs
#   build/extracted/lo4band_core.spice, 28174 bytes, 367 lines
#   build/extracted/lo4band_varactor.spice, 21976 bytes, 400 lines
#   build/extracted/lo4band_bank.spice, 11991 bytes, 266 lines
#   build/lo4band/sizes.tcl, 1642 bytes
#   MIM at the kit's typical corner, 2e-15 F/um2 and 1.9e-16 F/um with -0.025 um on each side, from PDK_ROOT/sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice and libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice

# Core wiring across the tank, differential, 68.29 fF
# Unit F, from lo4band_core, outp and outn to ibias, outn, outp, tail, vdd, vss.
# The outp to outn card counts whole and every other card half, as in series with its mirror.
set core_wiring 6.829e-14

# Core wiring on one tank node, to AC ground in differential drive, 136.6 fF
# Unit F, from lo4band_core, outp and outn to ibias, outn, outp, tail, vdd, vss.
# Divided by 2 tank nodes, with the outp to outn card twice on each.
set core_node_wiring 1.3658e-13

# Core wiring across the tank, differential, per pair finger, 1.219 fF
# Unit F per finger, from lo4band_core, outp and outn to ibias, outn, outp, tail, vdd, vss.
# Divided by 56 pair fingers, the transistors with the gate on outp.
set core_wiring_finger 1.2195e-15

# Varactor gate node's gate bars over the n-well, 0.6516 fF
# Unit F per finger, from lo4band_varactor, gp and gn to vtune.
# Divided by 342 varactor fingers from the sizes file.
set varactor_gate_wiring 6.5158e-16

# Coupling MIM's bottom plate with the rest of the gate node's wiring to AC ground, 1.092 %
# Unit fraction, from lo4band_varactor, gp and gn to gn, gp, net_1_39_91, net_255_95_39_91, net_256_95_4, net_257_95_39_91, net_2_4, net_3_39_91, outn, outp, vbias, vss.
# Divided by 8 coupling MIMs of 29.4 um by 29.4 um from the sizes file, 13.98 pF at the kit's typical corner.
set bottom_fraction 0.010916

# Capacitance beside each coupling MIM, from its gate node to its tank node, 4.309 %
# Unit fraction, from lo4band_varactor, gp and gn to their tank nodes.
# Divided by 8 coupling MIMs of 29.4 um by 29.4 um from the sizes file, 13.98 pF at the kit's typical corner.
set coupling_side_fraction 0.043088

# Varactor cell's wiring on one tank node, 10.28 fF
# Unit F, from lo4band_varactor, outp and outn to gn, gp, net_1_39_91, net_255_95_39_91, net_257_95_39_91, net_3_39_91, outn, outp, vss, vtune.
# Divided by 2 tank nodes.
set varactor_tank_wiring 1.0284e-14

# Coupling straight across an off switch, 0.6984 fF
# Unit F per finger, from lo4band_bank, a1p to a1n, a2p to a2n, a3p to a3n.
# Divided by 56 switch fingers from the sizes file.
set switch_across 6.9837e-16

# Switch node's coupling to its gate line, 0.1654 fF
# Unit F per finger, from lo4band_bank, a1n, a1p, a2n, a2p, a3n, a3p to their gate lines t1, t2, t3.
# Divided by 112 switch fingers, each node counting its own switch's.
set switch_gate_line 1.6538e-16

# Switch node's wiring to AC ground beside its bottom plate and gate line, 6.26 fF
# Unit F, from lo4band_bank, a1n, a1p, a2n, a2p, a3n, a3p to a1n, a1p, a2n, a2p, a3n, a3p, nb1, nb2, nb3, outn, outp, t2, t3, vss, less bottom_fraction of each node's MIM.
# Divided by 6 switch nodes.
set node_wiring 6.2596e-15

# Bank's tank bars on one tank node, 8.148 fF
# Unit F, from lo4band_bank, outp and outn to a2n, a2p, a3n, a3p, nb1, nb2, nb3, t1, t2, t3, vss.
# Divided by 2 tank nodes.
set bank_tank_wiring 8.1485e-15

# Capacitance beside each branch MIM, from its switch node to its tank node, 4.376 %
# Unit fraction, from lo4band_bank, a1n, a1p, a2n, a2p, a3n, a3p to their tank nodes.
# Divided by the branch MIMs from the sizes file, 5.655 pF at the kit's typical corner.
set mim_side_fraction 0.043756
