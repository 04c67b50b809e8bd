# ------------------------------------------------------------------------------
# pkgIndex.tcl    package index for the Orivane measurements
# ------------------------------------------------------------------------------

package ifneeded orivane::measure 1.0 [list source [file join $dir measure.tcl]]
package ifneeded orivane::datasheet 1.0 [list source [file join $dir datasheet.tcl]]
package ifneeded orivane::bench 1.0 [list source [file join $dir bench.tcl]]
