# spiral sizes with no marker length
set spiral_turns 5
set spiral_outer 200
set spiral_width 12
set spiral_space 2.0
set spiral_strap 1
set spiral_marker_w 12
