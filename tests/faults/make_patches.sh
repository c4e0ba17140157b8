#!/bin/bash
# Writes the planted-fault patches against the current circuits; run it after a change to a
# patched line, from anywhere.
cd "$(dirname "$0")/../.."
original=$(mktemp)
trap 'rm -f "$original"' EXIT

mk() { # file, sed expression, header, patch
  cp "$1" "$original"
  sed -i "$2" "$1"
  { printf '%s\n\n' "$3"; diff -u --label "a/$1" --label "b/$1" "$original" "$1"; } > "$4"
  cp "$original" "$1"
  grep -q '^+' "$4" || { echo "make_patches: no change for $4" >&2; exit 1; }
}
mk circuits/servo_net.spice 's/^XRINTP OUTP AIN VSS/XRINTP OUTP AIP VSS/; s/^XRINTN OUTN AIP VSS/XRINTN OUTN AIN VSS/' \
'Deliberate test bug: the servo integrator resistors are crossed, so the servo
feeds the output offset back with the wrong sign.
Written by tests/faults/make_patches.sh.' tests/faults/servo_sign.patch

# The sizing slip is made in both views, so the layout still matches its schematic.
both=$(mktemp)
trap 'rm -f "$original" "$both"' EXIT
mk circuits/vga.spice 's/^\(XMS4 S1 VC S2 VSS sg13_lv_nmos w=[0-9.]*u\) l=0.13u/\1 l=1.3u/' \
'Deliberate test bug: the last gain-control shunt is sized ten times too long
(1.3 um for 0.13 um) in the schematic and in the layout script, which lowers
the top of the gain curve and leaves its slope uneven over the regulated span.
Written by tests/faults/make_patches.sh.' "$both"
mk layout/vga.tcl 's/^    shunt_4 0.13 6 1$/    shunt_4 1.3 6 1/' '' "$original.layout"
{ cat "$both"; tail -n +3 "$original.layout"; } > tests/faults/shunt_length.patch
rm -f "$original.layout"

mk layout/vga.tcl 's/^for {set k 0} {$k < 19} {incr k} {$/for {set k 0} {$k < 18} {incr k} {/' \
'Deliberate test bug: the degeneration resistor loop in the layout script stops one
bridge short, so its last segment is left open at the S2 end.
Written by tests/faults/make_patches.sh.' tests/faults/degeneration_open.patch

mk rtl/test_ctrl.sv 's/^  assign s3  = test;$/  assign s3  = ~test;/; s/^  assign s3b = ~test;$/  assign s3b = test;/' \
'Deliberate test bug: S3 is decoded with the wrong polarity, so it connects VENV
to ATEST in normal mode and leaves ATEST open in test mode.
Written by tests/faults/make_patches.sh.' tests/faults/s3_polarity.patch
