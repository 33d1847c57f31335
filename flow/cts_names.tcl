# clock tree names without brackets
# The tree's buffers and nets are named after the clock net in[0]. The final SPEF writes such a name
# with escaped brackets that its own reader then misses, and leaves the clock nets unannotated.
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  set name [$inst getName]
  if { [string match clkbuf_* $name] && [regexp {[][]} $name] } {
    $inst rename [string map {[ _ ] _} $name]
  }
}
foreach net [$block getNets] {
  set name [$net getName]
  if { [string match clknet_* $name] && [regexp {[][]} $name] } {
    $net rename [string map {[ _ ] _} $name]
  }
}
