# Macro pins as OpenDB reads them

# Read the kit's technology LEF and the macro's abstract
read_lef $::env(TECH_LEF)
read_lef $::env(MACRO_LEF)

# Find the macro
set db [ord::get_db]
set master [$db findMaster $::env(MACRO)]
if {$master eq "NULL"} {
    puts "lef_pins: no macro $::env(MACRO)"
    exit 1
}
set dbu [expr {double([[$db getTech] getDbUnitsPerMicron])}]
puts [format "lef_pins: macro %s %.3f %.3f" [$master getName] \
    [expr {[$master getWidth] / $dbu}] [expr {[$master getHeight] / $dbu}]]

# Print each pin's direction, use and shapes in microns
foreach mterm [$master getMTerms] {
    puts "lef_pins: pin [$mterm getName] [$mterm getIoType] [$mterm getSigType]"
    foreach mpin [$mterm getMPins] {
        foreach box [$mpin getGeometry] {
            if {[$box isVia]} {
                set layer via
            } else {
                set layer [[$box getTechLayer] getName]
            }
            puts [format "lef_pins: shape %s %.3f %.3f %.3f %.3f" $layer \
                [expr {[$box xMin] / $dbu}] [expr {[$box yMin] / $dbu}] \
                [expr {[$box xMax] / $dbu}] [expr {[$box yMax] / $dbu}]]
        }
    }
}
puts "lef_pins: end"
