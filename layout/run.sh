#!/bin/sh
# draws biquad2 into build/layout
set -e
mkdir -p build/layout
cd build/layout
rm -f ./*.mag biquad2.gds
magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" ../../layout/biquad2.tcl > magic.log 2>&1
if grep -q "problems occurred" magic.log; then
    grep "problems occurred" magic.log
    exit 1
fi
test -s biquad2.gds
cat rails.txt
