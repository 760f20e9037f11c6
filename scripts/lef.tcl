# Magic: LEF abstract of one built cell; CELL, GDS and LEF come from the environment
gds read $env(GDS)
load $env(CELL)
select top cell
lef write $env(LEF)
quit -noprompt
