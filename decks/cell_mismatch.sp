* ridge-bias levels under mismatch {label}
{models}
.include {cell_netlist}
.temp {temp}
* abstol is far below its 1 pa default because a cell with extracted junctions leaks femtoamperes when cold
.option {seed}gmin={gmin} abstol={abstol} itl1=500 itl2=200 itl6=200

vpwr pwr 0 {vdd}
vpb pb 0 {vpb}
vnb nb 0 {vnb}

{instances}

.control
set filetype=binary
set appendwrite
save {saves}
{steps}
.endc
.end
