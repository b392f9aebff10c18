# OpenROAD (openroad -exit rcx.tcl): parasitics of the routed block, one SPEF per RC corner,
# with the kit's OpenRCX rule files (libs.tech/openlane/rules.openrcx.sky130A.<rc>.calibre).
source config.tcl
read_db $::asy(odb)
foreach {rc rules spef} $::asy(rc_corners) {
    extract_parasitics -ext_model_file $rules
    write_spef $spef
    puts "asy: extracted $rc -> $spef"
}
