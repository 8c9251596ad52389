# Writes the derived raw-file cases in tests/cases/raw/ from the hand-written ok_ascii.txt:
#   truncated_ascii.txt    the first 20 lines only (the header promises 4 points; 2 are there)
#   garbled_header.txt     "No. Points: four"
#   garbled_value.txt      one value with an 'x' inside the number
#   ok_binary.bin          the same data as ok_ascii.txt, written as ngspice's binary format
#   truncated_binary.bin   ok_binary.bin less its last 12 bytes
#   nan_binary.bin         ok_binary.bin with one value replaced by NaN
#   ok_complex_binary.bin  the same data as the hand-written ok_complex_ascii.txt, in ngspice's
#                          binary form: each point's vectors as {re im} pairs of little-endian
#                          doubles, the frequency scale too; its title names this script
# Run from the project's root: tclsh tests/cases/make_cases.tcl. The files it writes are
# committed; this script is their generator.

set dir [file join [file dirname [file normalize [info script]]] raw]

proc slurp {path} {
    set fh [open $path rb]
    set s [read $fh]
    close $fh
    return $s
}
proc spit {path s} {
    set fh [open $path wb]
    puts -nonewline $fh $s
    close $fh
}

set ok [slurp [file join $dir ok_ascii.txt]]
set lines [split $ok \n]
spit [file join $dir truncated_ascii.txt] "[join [lrange $lines 0 19] \n]\n"
spit [file join $dir garbled_header.txt] [string map {"No. Points: 4" "No. Points: four"} $ok]
spit [file join $dir garbled_value.txt] [string map {"\t5.000000000000000e-01" "\t5.0000000x0000000e-01"} $ok]

# Binary: the same header with "Binary:", then each point's values as little-endian doubles.
set head [string range $ok 0 [expr {[string first "Values:" $ok] - 1}]]
set values {0.0 0.0 -1.0e-3  1.0e-10 0.25 -1.1e-3  2.0e-10 0.5 -1.2e-3  3.0e-10 0.75 -1.3e-3}
set data [binary format q* $values]
spit [file join $dir ok_binary.bin] "${head}Binary:\n$data"
spit [file join $dir truncated_binary.bin] "${head}Binary:\n[string range $data 0 end-12]"
set nan [lreplace $values 7 7 NaN]
spit [file join $dir nan_binary.bin] "${head}Binary:\n[binary format q* $nan]"

# Complex binary: the header of ok_complex_ascii.txt (its title naming this script), then per
# point each vector's real part and imaginary part in that order. The real and imaginary parts
# differ everywhere, so that a reader that swaps them reads other numbers.
set cx [slurp [file join $dir ok_complex_ascii.txt]]
set chead [string range $cx 0 [expr {[string first "Values:" $cx] - 1}]]
set chead [regsub -line {^Title: .*$} $chead "Title: * written by tests/cases/make_cases.tcl from ok_complex_ascii.txt"]
set cvalues {1.0e9 0.0 0.5 -0.25  2.0e9 0.0 0.25 -0.5}
spit [file join $dir ok_complex_binary.bin] "${chead}Binary:\n[binary format q* $cvalues]"
