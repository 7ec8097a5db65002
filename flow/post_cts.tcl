source [file join [file dirname [info script]] keep_delay_lines.tcl]

# timing repair after the tree, with the delay lines kept again
repair_timing_helper
detailed_placement
check_placement -verbose
