#!/bin/sh
# run from the project root; signoff gives each run its own SIGNOFF_DIR
dir=${SIGNOFF_DIR:-build/sinc3_tb}
mkdir -p "$dir" || exit 1

iverilog -g2012 -o "$dir/sinc3_tb.vvp" rtl/sinc3.sv model/papsd2_model.sv bench/sinc3_tb.sv || exit 1

status=0
vvp -n "$dir/sinc3_tb.vvp" > "$dir/sinc3_tb.log" 2>&1 || status=$?
cat "$dir/sinc3_tb.log"
[ "$status" -eq 0 ] || exit "$status"

# a run that stops early prints no figures, which must not read as a pass
for figure in failures unknown_outputs; do
    grep -q "^$figure = [0-9][0-9]*\$" "$dir/sinc3_tb.log" || {
        echo "sinc3_tb: $figure missing from $dir/sinc3_tb.log" >&2
        exit 1
    }
done
