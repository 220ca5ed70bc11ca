# OpenRCX on the routed block for the pulse bench's wire loads; make block sets ODB and SPEF

# The kit's OpenRCX decks differ by a factor of two on this block, and the bench must not
# assume less wire load than the worst of them, so we extract with the maximum deck.
set rules $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/librelane/openrcx/ihp-sg13g2.max.magic.rules
if {![file readable $rules]} {
  error "extract: no OpenRCX deck at $rules"
}

read_db $::env(ODB)
define_process_corner -ext_model_index 0 max
extract_parasitics -ext_model_file $rules
write_spef $::env(SPEF)
