# Reading ngspice raw files: good files read, truncated and garbled ones fail.
source [file join [file dirname [file normalize [info script]]] common.tcl]
set rawdir [file join $::cases raw]

test raw-ascii {a text raw file reads with its names, point count and values} -body {
    set p [::kahsep::raw::read_plot [file join $rawdir ok_ascii.txt]]
    list [dict get $p names] [dict get $p points] [::kahsep::raw::vec $p v(a)] [lindex [::kahsep::raw::vec $p i(vdd)] 3]
} -result {{time v(a) i(vdd)} 4 {0.000000000000000e+00 2.500000000000000e-01 5.000000000000000e-01 7.500000000000000e-01} -1.300000000000000e-03}

test raw-binary {the same data in ngspice's binary form reads the same} -body {
    set p [::kahsep::raw::read_plot [file join $rawdir ok_binary.bin]]
    list [dict get $p points] [::kahsep::raw::vec $p v(a)] [::kahsep::raw::vec $p time]
} -result {4 {0.0 0.25 0.5 0.75} {0.0 1e-10 2e-10 3e-10}}

test raw-complex {a complex text raw file reads as {re im} pairs} -body {
    set p [::kahsep::raw::read_plot [file join $rawdir ok_complex_ascii.txt]]
    list [dict get $p complex] [::kahsep::raw::vec $p v(out)]
} -result {1 {{5.000000000000000e-01 -2.500000000000000e-01} {2.500000000000000e-01 -5.000000000000000e-01}}}

test raw-truncated-ascii {a text raw file that ends early fails} -body {
    ::kahsep::raw::read [file join $rawdir truncated_ascii.txt]
} -returnCodes error -match glob -result "*truncated*"

test raw-truncated-binary {a binary raw file that ends early fails} -body {
    ::kahsep::raw::read [file join $rawdir truncated_binary.bin]
} -returnCodes error -match glob -result "*truncated*"

test raw-garbled-header {a point count that is not a number fails} -body {
    ::kahsep::raw::read [file join $rawdir garbled_header.txt]
} -returnCodes error -match glob -result "*bad point count*"

test raw-garbled-value {a value that is not a number fails} -body {
    ::kahsep::raw::read [file join $rawdir garbled_value.txt]
} -returnCodes error -match glob -result "*bad value*"

test raw-nan {a NaN in the data fails} -body {
    ::kahsep::raw::read [file join $rawdir nan_binary.bin]
} -returnCodes error -match glob -result "*NaN*"

test raw-missing {a missing file fails} -body {
    ::kahsep::raw::read [file join $rawdir no_such_file.raw]
} -returnCodes error -match glob -result "*no such file*"

test raw-no-vector {asking for a vector the file lacks fails and names what it has} -body {
    ::kahsep::raw::vec [::kahsep::raw::read_plot [file join $rawdir ok_ascii.txt]] v(if_p)
} -returnCodes error -match glob -result "*no vector 'v(if_p)'*"

test raw-real-run {a raw file that ngspice writes here reads, in both formats} -body {
    set dir [makeDirectory rawrun]
    set fh [open [file join $dir t.sp] w]
    puts $fh "* raw file round trip\nv1 a 0 sin(0 1 300meg)\nr1 a b 1k\nc1 b 0 1p\n.control\ntran 10p 10n\nwrite $dir/t.raw v(a) v(b)\nset filetype=ascii\nwrite $dir/ta.raw v(a) v(b)\n.endc\n.end"
    close $fh
    exec ngspice -b [file join $dir t.sp] 2>@1
    set b [::kahsep::raw::read_plot [file join $dir t.raw]]
    set a [::kahsep::raw::read_plot [file join $dir ta.raw]]
    set tb [::kahsep::raw::vec $b time]
    # Three whole periods of 300 MHz: 10 ns.
    set amp [::kahsep::dft::amplitude $tb [::kahsep::raw::vec $b v(a)] 300e6 0 10e-9]
    list [expr {[dict get $a points] == [dict get $b points]}] [expr {abs($amp - 1.0) < 1e-3}]
} -cleanup {
    removeDirectory rawrun
} -result {1 1}

cleanupTests
