# GDS of one cell: CELL, MAG (folder of the .mag) and OUT come from the environment
set cell $env(CELL)
load $env(MAG)/$cell
gds write $env(OUT)
quit -noprompt
