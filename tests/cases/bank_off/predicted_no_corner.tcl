# bank_off case: off_bank without ff_hot

set corner tt
set vtune_lo 0.4
set vtune_hi 1.4
set load 4e-14
set predicted {{1 11 1.57214e+09 1.70242e+09} {2 10 1.79139e+09 1.98265e+09} {3 01 1.95543e+09 2.20226e+09} {4 00 2.16961e+09 2.50469e+09}}
set off_bank {tt 1.2413e-13 tt_cold 1.23052e-13 tt_hot 1.25222e-13 ss_cold 1.32895e-13 ss_hot 1.35356e-13 ff_cold 1.13043e-13}
