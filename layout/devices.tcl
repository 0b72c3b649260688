# Writes every distinct device of hush_core as its own GDS under build/layout/devices.
# Run headless: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/devices.tcl

set out build/layout/devices
file mkdir $out

# name generator parameters
set devices {
    pair      nfet_01v8_lvt    {w 13 l 0.5 nf 5}
    pair_dum  nfet_01v8_lvt    {w 13 l 0.5 nf 1}
    tail      nfet_01v8_lvt    {w 13 l 2 nf 6}
    tail_dum  nfet_01v8_lvt    {w 13 l 2 nf 1}
    sink      nfet_01v8_lvt    {w 7.5 l 2 nf 2}
    sink_dum  nfet_01v8_lvt    {w 7.5 l 2 nf 1}
    scas      nfet_01v8_lvt    {w 8.5 l 1 nf 2}
    scas_dum  nfet_01v8_lvt    {w 8.5 l 1 nf 1}
    cs        nfet_01v8        {w 5 l 0.5 nf 3}
    cs_dum    nfet_01v8        {w 5 l 0.5 nf 1}
    gmf       nfet_01v8_lvt    {w 10 l 0.5 nf 2}
    gmf_dum   nfet_01v8_lvt    {w 10 l 0.5 nf 1}
    ftail     nfet_01v8_lvt    {w 10 l 2 nf 3}
    ftail_dum nfet_01v8_lvt    {w 10 l 2 nf 1}
    cmp       nfet_01v8_lvt    {w 10.25 l 0.5 nf 2}
    cmp_dum   nfet_01v8_lvt    {w 10.25 l 0.5 nf 1}
    cmt       nfet_01v8_lvt    {w 9 l 2 nf 5}
    cmt_dum   nfet_01v8_lvt    {w 9 l 2 nf 1}
    top       pfet_01v8        {w 13.835 l 3 nf 3}
    top_dum   pfet_01v8        {w 13.835 l 3 nf 1}
    pcas      pfet_01v8_lvt    {w 5.5 l 1 nf 5}
    pcas_dum  pfet_01v8_lvt    {w 5.5 l 1 nf 1}
    share     pfet_01v8        {w 14.165 l 0.5 nf 6}
    share_dum pfet_01v8        {w 14.165 l 0.5 nf 1}
    dcas      pfet_01v8_lvt    {w 13.75 l 1 nf 6}
    dcas_dum  pfet_01v8_lvt    {w 13.75 l 1 nf 1}
    load      pfet_01v8        {w 15 l 1 nf 10}
    load_dum  pfet_01v8        {w 15 l 1 nf 1}
    clampn    nfet_01v8        {w 0.42 l 0.5 nf 1}
    clampp    pfet_01v8        {w 0.42 l 0.5 nf 1}
    rsense    res_high_po_0p69 {l 20.16}
    rz        res_high_po_1p41 {l 2.1}
    rdg       res_high_po_1p41 {l 3.14}
    cc        cap_mim_m3_1     {w 19.2 l 19.2}
    cbyp      cap_mim_m3_1     {w 9.85 l 9.85}
}

# The generators need a box tool before the first call.
foreach {name generator parameters} $devices {
    load $name
    box 0 0 0 0
    set options {guard 0}
    if {[string match *fet* $generator]} {lappend options full_metal 1}
    magic::gencell sky130::sky130_fd_pr__$generator dev {*}$parameters {*}$options
    gds write $out/$name.gds
}
quit -noprompt
