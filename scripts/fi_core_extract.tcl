# ============================================================================
# fi_core_extract.tcl   Magic extraction of the drawn fi_core
# ============================================================================
# Run in batch from the output folder, with the layout and the netlist named
# by the environment:
#   GDS=fi_core.gds OUT=fi_core.magic.spice magic -dnull -noconsole -T TECH fi_core_extract.tcl

# ----------------------------------------------------------------------------
# Layout, flattened
# ----------------------------------------------------------------------------
# The PCells are read as drawn, and the core is flattened so that fingers of
# different PCells that share nets meet in one cell.
gds readonly true
gds read $env(GDS)
load fi_core
select top cell
flatten fi_core_flat
load fi_core_flat

# ----------------------------------------------------------------------------
# Extraction, capacitance only
# ----------------------------------------------------------------------------
# The options are cleared from "do all" and never set one by one, because
# only "all" turns on the distributed fringe halo, which this Magic has no
# keyword for. Without it a Metal4 track crossing a Metal3 riser couples by
# 40 fF instead of 0.05 fF.
extract style ngspice()
extract do all
extract no length
extract no lumped
extract all

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
# Fingers are left unmerged. Magic's merge gives the merged device the
# junction area of one finger times M, while the whole area of a diffusion
# net sits on one finger, which put up to 50% too much or too little area on
# 32 nets. scripts/fi_core_netlist.py merges them with the areas summed.
ext2spice scale off
ext2spice cthresh 0
ext2spice merge none
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice -o $env(OUT) fi_core_flat

quit -noprompt
