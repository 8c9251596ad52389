# Measurement and datasheet code: slips that passed the tests (review of the drawn core)

**What failed.** Of 36 deliberate one-line slips applied to copies of the measurement, model and
datasheet code, four passed the tcltest suite, and a fifth was caught only by a degenerate case
(Kahsep design review, "Review of the drawn core", D7):

1. the DFT window's start not interpolated (meas/dft.tcl): a mean of 1.375 for 1.5 on a coarse
   grid;
2. the frontend's last whole window dropped (meas/benches.tcl, `windows`);
3. a binary complex raw file read with real and imaginary swapped (meas/raw.tcl);
4. a layout with no parasitics key read as extracted by the datasheet (tools/datasheet.tcl);
5. settle's noise floor taken when either move is under it (`||`) rather than both (`&&`).

**Cause.** Each case that should have caught them was too easy to pass: the DFT tests ran on
fine grids, where a start taken at the segment's first point moves the answer by less than the
tolerance; the frontend's last-window case held its gain within 5 mdB while its last two
windows differed by 3.6 mdB, so the third window's gain passed too, and no case counted the
windows of a run whose end is a rounding off 60 ns; the only complex raw case was text; the datasheet's source test had no layout without
parasitics; the settle cases had both moves on the same side of the floor.

**Fix.** A known-answer case for each, in tests/slips.test (cases 7 to 11):
`slip-dft-window-start` (a ramp on a 1 s grid, window 0.5 to 2.5 s: 1.5, both slopes);
`slip-frontend-windows-rounding` and `slip-frontend-windows-partial` (four windows in 60 ns with
the end a rounding under, at or over 60 ns; three in 59.5 ns) and `slip-frontend-last-window`
(the run's end a rounding short of 60 ns, the gain within 3 mdB with 12.8 mdB between the last
two windows); `slip-raw-complex-binary` (tests/cases/raw/ok_complex_binary.bin, written by
tests/cases/make_cases.tcl, reads as its text form); tests/datasheet.test
`ds-sources-layout-no-parasitics` and `ds-views`; tests/figures.test `settle-one-under` and
`settle-drift-starting`.

**Checked** on 2026-12-24 by applying each slip to a scratch copy of the tree (outside the
project) and running the test files: the start taken at the segment's first point fails
slip-dft-window-start; the window count's rounding tolerance removed fails
slip-frontend-windows-rounding and slip-frontend-last-window, widened to half a window fails
slip-frontend-windows-partial, and a loop one window short fails all three; the complex pair
swapped fails slip-raw-complex-binary; a layout alone (or a layout or parasitics) read as an
extraction fails ds-views and ds-sources-layout-no-parasitics; `||` in settle fails
settle-one-under, settle-drift-starting and settle-still. Each passes on the project's code.
