# The tree builder must hang the delay lines' first cells on its leaves like
# any other sink, which it cannot do to a dont_touch instance.
foreach inst [[ord::get_db_block] getInsts] {
  if { [[$inst getMaster] getName] eq "sg13g2_dlygate4sd3_1" } {
    $inst setDoNotTouch 0
  }
}
