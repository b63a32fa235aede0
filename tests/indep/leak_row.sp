* KULS independent check, hand-written bench (tests/indep/leak_row.sp): a row cell's supply currents at the DC
* operating point of Magic's extraction of its layout, the supplies on their ports.
.lib cornerMOSlv.lib $process
.include $netlist
.temp $temp
VHI nvdd 0 $vdd
VLO nvddl 0 $vddl
VGND nvss 0 0
XU $ports $cell
.control
set num_threads=1
op
let i_hi = i(VHI)
let i_lo = i(VLO)
let i_gnd = i(VGND)
print i_hi i_lo i_gnd
.endc
.end
