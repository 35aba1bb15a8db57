* tintune_core: reference, converter and ring, drawn as one cell
.include design/tintune_reference.sp
.include design/tintune_converter.sp
.include design/tintune_ring.sp

.subckt tintune_core vdd vss vin pd out
xreference vdd vss pd ictl tintune_reference
xconverter vdd vss vin pd ictl tintune_converter
xring vdd vss pd ictl out tintune_ring
.ends tintune_core
