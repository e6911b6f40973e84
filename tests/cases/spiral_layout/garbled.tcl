# spiral sizes with an unclosed brace
set spiral_turns {5
