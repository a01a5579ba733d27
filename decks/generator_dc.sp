* ridge-bias generator dc {label}
.lib {model_lib} {section}
{includes}
.temp {temp}
.option gmin={gmin} abstol={abstol} itl1=1000 itl2=1000 itl6=1000{options}

{generator_text}

vdd vdd 0 {vdd}
xpbb {macro_vdd} 0 pbb_n1 pbb_n2 pbb_on {pbb_out} ridge_fbb_pbb
xnbb {macro_vdd} 0 nbb_n1 nbb_n2 pbb_on {nbb_out} ridge_fbb_nbb
{load}

.control
{control}set filetype=binary
save v(vdd) pbb_n1 pbb_n2 vpb nbb_n1 nbb_n2 vnb i(vdd) {saves}
{analysis}
write out.raw
.endc
.end
