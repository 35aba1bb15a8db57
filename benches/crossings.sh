#!/usr/bin/env bash
# Shortest bench of each block at the crossings of the ranges, outside CI (make crossings).
# signoff runs only the four corners of the limits, so this script writes its own deck headers.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
out=$root/build/crossings
mkdir -p "$out"

# name mos passives temp vdd
crossings="ss_cold_high ss wcs 0 1.32
ff_hot_low ff bcs 85 1.14
ss_cold_fast_passives ss bcs 0 1.14
ss_hot_fast_passives ss bcs 85 1.14
ff_hot_slow_passives ff wcs 85 1.32"

# bench and its measurement
benches="startup --stop 16.2u --at 2.05u 14.65u 16.15u
handover --stop vdd
floor --stop 280n --from 120n
main --stop 160n --from 100n"

run() {
	local name=$1 mos=$2 passives=$3 temp=$4 vdd=$5 bench=$6
	shift 6
	local folder=$out/${bench}_$name
	mkdir -p "$folder"
	{
		echo "set num_threads=1"
		for model in mosvar psp103 psp103_nqs r3_cmc; do
			echo "osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/$model.osdi"
		done
		echo "setcs sourcepath = ( \$sourcepath '$root' )"
	} > "$folder/.spiceinit"
	{
		echo "* $bench at $name"
		echo ".lib $models/cornerMOSlv.lib mos_$mos"
		echo ".lib $models/cornerMOShv.lib mos_$mos"
		echo ".lib $models/cornerRES.lib res_$passives"
		echo ".lib $models/cornerCAP.lib cap_$passives"
		echo ".lib $models/cornerHBT.lib hbt_$passives"
		echo ".lib $models/cornerDIO.lib dio_$mos"
		echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
		echo ".option seed=1 method=gear reltol=1e-4"
		echo ".temp $temp"
		echo ".param vdd=$vdd"
		# the whole-circuit decks reach the core's leaves through design/tintune_core.sp
		echo ".include $root/design/tintune_buffer.sp"
		case $bench in
		startup) echo ".include $root/design/tintune_reference.sp" ;;
		handover) echo ".include $root/design/tintune_converter.sp" ;;
		esac
		sed 1d "$root/benches/$bench.sp"
	} > "$folder/deck.sp"
	local figures
	if ! (cd "$folder" && ngspice -b deck.sp > ngspice.log 2>&1) ||
		! figures=$(cd "$root" && SIGNOFF_VDD=$vdd python3 -m tintune_measure "$bench" --dir "$folder" "$@"); then
		echo "$bench $name: FAILED, see $folder" >&2
		return 1
	fi
	echo "$bench $name: $(grep ' = ' <<< "$figures" | tr '\n' ' ')"
}

# a failed run fails the script once every run has ended
failed=0
while read -r name mos passives temp vdd; do
	while read -r bench options; do
		# shellcheck disable=SC2086
		run "$name" "$mos" "$passives" "$temp" "$vdd" "$bench" $options &
		while [ "$(jobs -rp | wc -l)" -ge "${JOBS:-4}" ]; do wait -n || failed=1; done
	done <<< "$benches"
done <<< "$crossings"
while [ -n "$(jobs -rp)" ]; do wait -n || failed=1; done
exit "$failed"
