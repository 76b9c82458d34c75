# DAWRA interface pins

# Place chip side west and macro side east
set chip_side {}
set macro_side {}
foreach port [get_ports *] {
    set name [get_full_name $port]
    if {[string match mem_* $name]} {
        lappend macro_side $name
    } else {
        lappend chip_side $name
    }
}
set_io_pin_constraint -pin_names $chip_side -region left:*
set_io_pin_constraint -pin_names $macro_side -region right:*
