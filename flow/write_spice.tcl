read_db $::env(ODB)
write_cdl -masters $::env(KIT_CDL) $::env(SPICE)
