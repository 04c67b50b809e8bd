# ------------------------------------------------------------------------------
# bench.tcl    messages and environment reads shared by the command benches
# ------------------------------------------------------------------------------

# A command bench calls init with its name, and with a script to run before
# it exits on a failure (to stop runs it started), then imports the rest.

package require Tcl 8.6
package provide orivane::bench 1.0

namespace eval ::orivane::bench {
    namespace export fail note setting readable
    variable name    bench
    variable cleanup ""
}

proc ::orivane::bench::init {bench_name {cleanup_script ""}} {
    variable name    $bench_name
    variable cleanup $cleanup_script
}

# the bench stops here, with a non-zero exit, so that no figure is printed
proc ::orivane::bench::fail {message} {
    variable name
    variable cleanup
    puts stderr "error: $name: $message"
    if {$cleanup ne ""} {
        catch {uplevel #0 $cleanup}
    }
    exit 1
}

proc ::orivane::bench::note {message} {
    variable name
    puts stderr "note: $name: $message"
}

# an environment variable that signoff sets, never empty
proc ::orivane::bench::setting {variable_name} {
    if {![info exists ::env($variable_name)] || $::env($variable_name) eq ""} {
        fail "$variable_name is not set"
    }
    return $::env($variable_name)
}

proc ::orivane::bench::readable {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$what $path is not a readable file"
    }
    return [file normalize $path]
}
