read_db $::env(HUMTRI_ODB)

# Via resistance as the technology LEF gives it, since the platform's set_layer_rc lowered it tenfold
# in the database and OpenRCX takes cuts from there.
dict for {layer ohms} $::env(HUMTRI_CUTS) {
  [[ord::get_db_tech] findLayer $layer] setResistance $ohms
}

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(HUMTRI_RCX)
write_spef $::env(HUMTRI_SPEF)
