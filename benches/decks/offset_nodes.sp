offset bench: slicers' operating point for the replay's node sets, one corner
* ============================================================================
* offset_nodes.sp  slicer operating point for the replay's node sets
* ============================================================================
* Run in the nominal folder with an empty offset_nodes.inc. The node sets
* written from this point start every decision of the replay.
.control
source benches/decks/offset_slicers.sp
op
set filetype = ascii
write offset_nodes.raw
echo nodes complete
.endc
.end
