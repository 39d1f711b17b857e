read_db $::env(ODB_FILE)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_FILE)
write_spef $::env(SPEF_FILE)
