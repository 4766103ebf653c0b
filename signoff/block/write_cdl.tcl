# The block's netlist for LVS: openroad write_cdl with the fillers and decaps (without
# -include_fillers every decap is missing from the netlist) and the masters' pin order from the
# kit's stdcell CDL and our hand CDL.
#   PITAIL_ODB=6_final.odb PITAIL_CDL_OUT=out.cdl PITAIL_CDL_MASTERS="kit.cdl ours.cdl" \
#     openroad -exit -no_init signoff/block/write_cdl.tcl
read_db $::env(PITAIL_ODB)
write_cdl -include_fillers -masters $::env(PITAIL_CDL_MASTERS) $::env(PITAIL_CDL_OUT)
