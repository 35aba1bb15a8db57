* tintune_core: reference, converter and ring
.subckt tintune_core vdd vss vin pd out
xreference vdd vss pd ictl tintune_reference
xconverter vdd vss vin pd ictl tintune_converter
xring vdd vss pd ictl out tintune_ring

* wire loads between the blocks
xcictl ictl vss cparasitic c=5f ; current sum, routed from both sources to the ring
xcvin vin vss cparasitic c=2f
xcpd pd vss cparasitic c=6f ; pd runs to all three blocks
xcout out vss cparasitic c=3f ; ring node from the ring to the core pin
.ends tintune_core
