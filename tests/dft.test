# Single-bin DFT, conversion gain and IF purity against signals with known answers.
source [file join [file dirname [file normalize [info script]]] common.tcl]

# 30 ns of waveform on an uneven grid of about 3 ps steps: 3.5 GHz and 300 MHz are resolved.
set T 10e-9
set t [uneven_grid 30e-9 10000]

test dft-amplitude-1 {a 0.1234 V tone at 300 MHz reads 0.1234 V within 0.1%} -body {
    set a [::kahsep::dft::amplitude $t [tone $t 0.1234 300e6 0.7] 300e6 10e-9 $T]
    expr {abs($a / 0.1234 - 1.0) < 1e-3}
} -result 1

test dft-amplitude-2 {a 3.5 GHz tone of 6.32 mV with an offset reads its amplitude, not the offset} -body {
    set a [::kahsep::dft::amplitude $t [tone $t 6.32e-3 3.5e9 -1.1 0.6] 3.5e9 20e-9 $T]
    expr {abs($a / 6.32e-3 - 1.0) < 1e-3}
} -result 1

test dft-phase-1 {a cosine has phase 0 and a sine -90 degrees: the bin is complex, not a magnitude} -body {
    lassign [::kahsep::dft::bin $t [tone $t 1.0 300e6 0.0] 300e6 0 $T] re1 im1
    lassign [::kahsep::dft::bin $t [tone $t 1.0 300e6 [expr {-acos(-1.0) / 2}]] 300e6 0 $T] re2 im2
    list [expr {abs($re1 - 1.0) < 1e-3 && abs($im1) < 1e-3}] [expr {abs($re2) < 1e-3 && abs($im2 + 1.0) < 1e-3}]
} -result {1 1}

test dft-other-bin {a 300 MHz tone leaves the 600 MHz bin empty (coherent window)} -body {
    set a [::kahsep::dft::amplitude $t [tone $t 1.0 300e6 0.3] 600e6 0 $T]
    expr {$a < 1e-4}
} -result 1

test dft-mean {the 0 Hz bin is the mean, not twice it} -body {
    set m [::kahsep::fig::mean $t [tone $t 0.2 300e6 0.1 0.55] 0 $T]
    expr {abs($m - 0.55) < 1e-4}
} -result 1

test dft-window-outside {a window past the waveform's end is an error} -body {
    ::kahsep::dft::amplitude $t [tone $t 1.0 300e6 0.0] 300e6 25e-9 $T
} -returnCodes error -match glob -result "*not inside the waveform*"

test dft-time-backwards {time that does not increase is an error} -body {
    ::kahsep::dft::amplitude {0 1e-9 0.5e-9 2e-9} {0 1 2 3} 1e9 0 1e-9
} -returnCodes error -match glob -result "*does not increase*"

test cg-1 {conversion gain of a known IF over a known source: 20log(1.5e-2/(6.32e-3/2))} -body {
    set ifp [tone $t 1.0e-2 300e6 0.4 0.7]
    set ifn [tone $t -0.5e-2 300e6 0.4 0.7]
    set cg [::kahsep::fig::cg_db $t $ifp $ifn 300e6 20e-9 $T 6.32e-3]
    set want [expr {20 * log10(1.5e-2 / (6.32e-3 / 2))}]
    expr {abs($cg - $want) < 0.01}
} -result 1

test cg-sign {the IF is if_p minus if_n: antiphase legs add, and a common-mode IF reads nothing} -body {
    set ifp [tone $t 1.0e-2 300e6 0.4 0.7]
    set ifn [tone $t 1.0e-2 300e6 0.4 0.7]
    set d [::kahsep::fig::diff $ifp $ifn]
    set a [::kahsep::dft::amplitude $t $d 300e6 0 $T]
    expr {$a < 1e-9}
} -result 1

test cg-factor-2 {EMF over 2 is the reference: a 2 mV EMF and 2 mV of IF give +6.02 dB, not 0} -body {
    set ifp [tone $t 1.0e-3 300e6 0.0]
    set ifn [tone $t -1.0e-3 300e6 0.0]
    set cg [::kahsep::fig::cg_db $t $ifp $ifn 300e6 0 $T 2.0e-3]
    expr {abs($cg - 20 * log10(2.0)) < 0.01}
} -result 1

test purity-1 {a 300 MHz line over a line 30 dB lower at 700 MHz reads 30 dB} -body {
    set x [add [tone $t 0.1 300e6 0.2] [tone $t [expr {0.1 / pow(10, 1.5)}] 700e6 1.0]]
    set p [::kahsep::fig::purity_db $t $x 300e6 100e6 1e9 0 $T]
    expr {abs($p - 30.0) < 0.05}
} -result 1

test purity-2 {of two spurs the larger counts, whichever comes first} -body {
    set a [add [tone $t 0.1 300e6 0.2] [add [tone $t 0.01 200e6 0] [tone $t 0.001 900e6 0]]]
    set b [add [tone $t 0.1 300e6 0.2] [add [tone $t 0.001 200e6 0] [tone $t 0.01 900e6 0]]]
    list [format %.2f [::kahsep::fig::purity_db $t $a 300e6 100e6 1e9 0 $T]] \
         [format %.2f [::kahsep::fig::purity_db $t $b 300e6 100e6 1e9 0 $T]]
} -result {20.00 20.00}

cleanupTests
