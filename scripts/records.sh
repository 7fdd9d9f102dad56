#!/usr/bin/env bash
# Runs outside CI whose figures are recorded in doc/records.md: the crossings of the
# specification's ranges, the drain difference over 200 mismatch samples, the model's INL, DNL
# and spectrum over 100 mismatch samples, the power with the control logic in kit cells, the trim
# search at the top end of its range, the power-down supply by block with the decoder's hold
# margin, and the dynamic figures of a tone and the major carries at tt.
set -uo pipefail
cd "$(dirname "$0")/.."

record="$1"
log="build/study/$record.log"
mkdir -p build/study
: > "$log"
failed=0

# one bench at one corner; a run that fails is logged and counted, and the rest go on
sim() {
    local config="$1" bench="$2" corner="$3" samples="$4"
    echo "=== $bench at $corner, $samples samples" | tee -a "$log"
    if ! signoff sim "$config" "$bench" --corner "$corner" --samples "$samples" 2>&1 | tee -a "$log"; then
        echo "RUN FAILED: $bench at $corner" | tee -a "$log"
        failed=$((failed + 1))
    fi
}

case "$record" in
crossings)
    python3 scripts/study_config.py signoff/nunitsteer.toml build/study/crossings.toml --corners crossings \
        --bench latch_driver=benches/latch_driver.sp
    python3 scripts/study_config.py signoff/unit_array.toml build/study/crossings_array.toml --corners crossings
    # Two lanes run side by side. A bench never runs twice at once, because signoff sim empties
    # the bench's run folder when it starts.
    blocks() {
        for corner in ss_cold_res_low ff_hot_low_supply ff_cold_res_high; do
            sim build/study/crossings_array.toml array "$corner" 0
            for bench in loop comparator latch_driver startup settle; do
                sim build/study/crossings.toml "$bench" "$corner" 0
            done
        done
        # slow NMOS and fast PMOS cold at the low supply, where the comparator decides slowest
        sim build/study/crossings.toml decision sf_cold_low_supply 0
        sim build/study/crossings.toml startup sf_cold_low_supply 0
    }
    searches() {
        # the trim range and the headroom are tightest at slow and cold with low resistors
        sim build/study/crossings.toml dc ss_cold_res_low 5
        sim build/study/crossings.toml trim ss_cold_res_low 5
        sim build/study/crossings.toml dc ff_hot_low_supply 0
        sim build/study/crossings.toml dc ff_cold_res_high 0
        sim build/study/crossings.toml trim ff_cold_res_high 0
        sim build/study/crossings.toml trim sf_cold_low_supply 5
        # the hot end of the trim range, where the untrimmed full scale is highest
        for corner in fs_hot_res_high ss_hot_res_high_low_supply; do
            sim build/study/crossings.toml dc "$corner" 5
            sim build/study/crossings.toml trim "$corner" 5
        done
    }
    lanes=$(mktemp -d)
    ( log="$lanes/blocks.log"; : > "$log"; blocks; echo "$failed" > "$lanes/blocks.failed" ) &
    ( log="$lanes/searches.log"; : > "$log"; searches; echo "$failed" > "$lanes/searches.failed" ) &
    wait
    cat "$lanes/blocks.log" "$lanes/searches.log" >> "$log"
    failed=$(( $(cat "$lanes/blocks.failed" 2>/dev/null || echo 1) + $(cat "$lanes/searches.failed" 2>/dev/null || echo 1) ))
    rm -rf "$lanes"
    ;;
mismatch_200)
    python3 scripts/study_config.py signoff/nunitsteer.toml build/study/records.toml --corners typical \
        --bench "full_scale=benches/full_scale.sp,python3 -m measure.full_scale_post"
    sim build/study/records.toml full_scale tt 200
    python3 -m measure.spread build/signoff/records.sim.full_scale drain_difference_mv sat_margin_mv | tee -a "$log"
    ;;
model_mismatch)
    python3 scripts/study_config.py signoff/nunitsteer.toml build/study/model_records.toml --corners typical \
        --command "model_records=model:python3 -m measure.model_bench --records"
    sim build/study/model_records.toml model_records tt 100
    python3 -m measure.spread build/signoff/model_records.sim.model_records inl_lsb dnl_lsb \
        sfdr_dbc_13 sfdr_dbc_51 sfdr_dbc_205 sfdr_dbc_411 sfdr_dbc_821 sfdr_dbc_1229 sfdr_dbc_1637 sfdr_dbc_2047 \
        | tee -a "$log"
    ;;
power_cells)
    python3 scripts/study_config.py signoff/nunitsteer.toml build/study/power_cells.toml --corners typical \
        --bench power_cells=benches/power_cells.sp
    sim build/study/power_cells.toml power_cells tt 0
    ;;
trim_top_end)
    # IREF lowered at tt, so that code 31 matches the load within half a step (7.86 uA) and so
    # that the load lies a step above code 31, beyond the range (7.74 uA)
    benches=()
    for iref in 7.86 7.74; do
        name="trim_iref_${iref/./u}"
        python3 scripts/trim_iref_deck.py "$iref" "build/study/$name.sp"
        benches+=(--bench "$name=build/study/$name.sp,python3 -m measure.trim_post")
    done
    python3 scripts/study_config.py signoff/nunitsteer.toml build/study/trim_top_end.toml --corners typical \
        "${benches[@]}"
    sim build/study/trim_top_end.toml trim_iref_7u86 tt 0
    sim build/study/trim_top_end.toml trim_iref_7u74 tt 0
    ;;
powerdown)
    python3 scripts/study_config.py signoff/nunitsteer.toml build/study/powerdown.toml --corners all \
        --command "powerdown_probe=powerdown:python3 -m measure.powerdown_probe" \
        --command "hold_margin=powerdown:python3 -m measure.hold_margin"
    for corner in tt ss_cold ff_hot ss_cold_res_low ff_hot_low_supply ff_cold_res_high fs_hot_res_high \
        ss_hot_res_high_low_supply; do
        sim build/study/powerdown.toml powerdown_probe "$corner" 0
        sim build/study/powerdown.toml hold_margin "$corner" 0
    done
    # the whole bench at the slow hot crossing
    sim build/study/powerdown.toml powerdown ss_hot_res_high_low_supply 0
    ;;
dynamic)
    python3 scripts/study_config.py signoff/nunitsteer.toml build/study/dynamic.toml --corners typical \
        --bench "tone=benches/tone.sp,python3 -m measure.tone_post" \
        --bench "glitch=benches/glitch.sp,python3 -m measure.glitch_post"
    sim build/study/dynamic.toml glitch tt 2
    sim build/study/dynamic.toml tone tt 2
    ;;
*)
    echo "usage: records.sh crossings|mismatch_200|model_mismatch|power_cells|trim_top_end|powerdown|dynamic" >&2
    exit 2
    ;;
esac

echo "$failed runs failed; log in $log" | tee -a "$log"
[ "$failed" -eq 0 ]
