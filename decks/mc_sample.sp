* ridge-bias monte carlo {label}
.lib {model_lib} {section}
.include {cells}
.temp {temp}
.option {seed} gmin={gmin} abstol={abstol} itl1=1000 itl2=1000 itl4=100 itl6=1000

{generator_text}

vdd vdd 0 {vdd}
xpbb vdd 0 pbb_n1 pbb_n2 pbb_on vpb ridge_fbb_pbb
xnbb vdd 0 nbb_n1 nbb_n2 pbb_on vnb ridge_fbb_nbb
{load}

* threshold sweeps, nmos gates at g and pmos gates at -g in their own sense
vg g 0 0
{sweeps}

.control
set filetype=binary
set appendwrite
save {saves}
{steps}
.endc
.end
