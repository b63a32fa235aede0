# Magic extraction for LVS (kuls.signoff.lvs_magic): the top cell of a GDS -> a SPICE netlist for Netgen; with
# KULS_CAPS=1 its parasitic capacitors as well (kuls.signoff.capcheck).
#   KULS_GDS=X.gds KULS_TOP=X KULS_SPICE=X.spice \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc lvs_magic.tcl
# Run it in a folder of its own: Magic writes <top>.ext into the current directory.
# Magic exits 0 whatever happens: the caller looks for the KULS-MAGIC-DONE line and the netlist.

set gds $::env(KULS_GDS)
set top $::env(KULS_TOP)
set out $::env(KULS_SPICE)

# extraction only: DRC is the kit's KLayout deck's job
drc off
crashbackups stop

gds read $gds
if {[lsearch -exact [cellname list allcells] $top] < 0} {
    puts stdout "KULS-MAGIC-ERROR: no cell $top in $gds"
    quit -noprompt
}
load $top
select top cell

# the kit's style for a Netgen LVS (sg13_* subcircuit devices); ngspice(lvs) is the KLayout-like one
extract style ngspice()
# inner nodes labelled alike but not connected stay apart; top-level ports keep their names
extract unique notopports
extract all

if {[info exists ::env(KULS_CAPS)] && $::env(KULS_CAPS) eq "1"} {
    # the parasitic capacitance too (kuls.signoff.capcheck): every capacitor, coupling ones included (Magic's
    # extraction does capacitance and coupling by default), the top cell as a subckt with its ports
    ext2spice subcircuit top on
    ext2spice cthresh 0
} else {
    # ext2spice lvs: hierarchy on, no parasitics, names as labelled
    ext2spice lvs
}
ext2spice -o $out
puts stdout "KULS-MAGIC-DONE $out"
quit -noprompt
