# The phase window's two delay lines set its width, so no stage may size,
# buffer or remove their cells or the nets between them.
set delay_cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [[$inst getMaster] getName] ne "sg13g2_dlygate4sd3_1" } {
    continue
  }
  $inst setDoNotTouch 1
  [[$inst findITerm X] getNet] setDoNotTouch 1
  incr delay_cells
}
if { $delay_cells != 10 } {
  error "expected 10 delay cells in the phase window, found $delay_cells"
}
