read_db $::env(FLOW_RESULTS)/6_final.odb

# Fill and tap cells stay in, so that every cell of the layout reaches the sleep bench.
write_cdl -include_fillers -masters $::env(KIT_SPICE) $::env(CDL_OUT)
