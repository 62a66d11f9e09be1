#!/usr/bin/env bash
# Drawn leaves against the generator netlists

set -u
base=$1
shift
root=$(pwd)
rc=$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc
setup=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl
work=build/compare
status=0

ports() {
    awk '/^\.subckt/ { found = 1; printf "%s", $0; next } found && /^\+/ { printf " %s", substr($0, 2); next } found { exit }' "$1"
}

mkdir -p $work/old $work/lvs "$HOME/.xschem"

for leaf in "$@"; do
    echo "== $leaf"

    # netlist the generator's sheet from $base
    git show "$base:xschem/$leaf.sch" > $work/old/$leaf.sch || { status=1; continue; }
    (cd $work/old && xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile "$rc" -o "$root/$work/old" -N $leaf.spice $leaf.sch > /dev/null 2>&1)
    if [ ! -s $work/old/$leaf.spice ]; then
        echo "$leaf: the old sheet did not netlist"
        status=1
        continue
    fi

    # open the commented top subcircuit of both netlists
    for side in old new; do
        source=$work/old/$leaf.spice
        [ $side = new ] && source=build/xschem/$leaf.spice
        sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*+/+/' -e 's/^\*\*\.ends/.ends/' $source > $work/lvs/$leaf.$side.spice
    done

    # check the port order, which the parents rely on
    if [ "$(ports $work/lvs/$leaf.new.spice)" = "$(ports $work/lvs/$leaf.old.spice)" ]; then
        echo "$leaf: same ports in the same order"
    else
        echo "$leaf: the port list differs"
        status=1
    fi

    # compare connectivity and sizes
    netgen -batch lvs "$work/lvs/$leaf.new.spice $leaf" "$work/lvs/$leaf.old.spice $leaf" "$setup" $work/lvs/$leaf.out > $work/lvs/$leaf.log 2>&1
    if grep -q "Final result: Circuits match uniquely." $work/lvs/$leaf.out && ! grep -q "Property errors were found" $work/lvs/$leaf.out; then
        echo "$leaf: netgen finds the circuits equal"
    else
        echo "$leaf: netgen finds differences, see $work/lvs/$leaf.out"
        status=1
    fi

    # compare every device parameter, which the kit's setup leaves out
    python3 scripts/device_params.py $work/lvs/$leaf.new.spice $work/lvs/$leaf.old.spice $leaf || status=1
done

exit $status
