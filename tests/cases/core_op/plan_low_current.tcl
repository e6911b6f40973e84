# core_op test case: the lo4band plan with the core-current row at 3 mA, well under the sized core's band-1 current
# Read by DECOR as set lines only, so it holds no command. Frequencies without
# a prefix are in GHz; every other value takes SI units and prefixes.

# Bands, lowest first, selected by codes 11, 10, 01 and 00
set bands {1.60 1.70 1.88 1.98 2.10 2.20 2.40 2.50}
set edge_margin 15M
set spread 0.02

# Tuning voltage, the charge pump's output range
set vtune_lo 0.4
set vtune_hi 1.4

# Supply and corners, as process and temperature pairs
set vdd 1.8
set corners {tt 27 tt -40 tt 125 ss -40 ss 125 ff -40 ff 125}

# Rows of the locked limits (area in m2)
set core_current_max 3m
set swing_min 0.8
set loop_gain_min 2.5
set area_max 0.16e-6

# Core
set ibias 100u
set headroom_guard 50m
set core_wiring 40f

# Tank
set load_max 40f
set tank_wiring 20f
set bias 1.0
set gate_resistance 1M
set varactor_l 0.18u
set switch_l 0.15u

# Spiral
set spiral_l_min 3n
set spiral_l_max 8n
set spiral_outer_max 300u
set spiral_space 2u
