* ridge-bias sg13g2 dc levels {label}
.lib {model_lib} {section}
.include {cell_netlist}
.temp {temp}
* no gmin option: the psp models take none, and every node has a dc path through a junction or a source
.option abstol={abstol}

* every vector at the point
vdd_scan scan_vdd 0 {vdd}
vpb_scan scan_vpb 0 {vpb}
vnb_scan scan_vnb 0 {vnb}
{scan}

* every vector at the kit's supply with the wells at the rails
vdd_ref ref_vdd 0 {reference_vdd}
{reference}

.control
{control}
set filetype=binary
save {saves}
op
write out.raw
.endc
.end
