# spiral sizes that try to run a command
set spiral_turns [exec ls]
