#!/usr/bin/env bash
# Schematic picture

set -euo pipefail

if [[ $# -ne 2 ]]; then
    echo "usage: lib/schematic_png.sh SCHEMATIC PNG" >&2
    exit 1
fi
schematic=$(realpath "$1")
png=$(realpath -m "$2")
scale=${SCHEMATIC_PNG_SCALE:-2}
rc="$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc"

# Check the tools first
for tool in xschem xvfb-run; do
    if ! command -v "$tool" > /dev/null; then
        echo "schematic png: $tool is not on PATH" >&2
        exit 1
    fi
done
mkdir -p "$(dirname "$png")"
rm -f "$png"
script=$(mktemp --suffix=.tcl)
trap 'rm -f "$script"' EXIT

# Frame the drawing from the file. The box xschem gives a device counts its hidden
# texts, so devices with hide_texts take a fixed box; free text is sized from its length.
cat > "$script" <<TCL
set box {}
proc grow {x1 y1 x2 y2} {
    global box
    if {\$box eq ""} {
        set box [list \$x1 \$y1 \$x2 \$y2]
        return
    }
    lassign \$box a b c d
    set box [list [expr {min(\$a, \$x1)}] [expr {min(\$b, \$y1)}] [expr {max(\$c, \$x2)}] [expr {max(\$d, \$y2)}]]
}
set handle [open {$schematic}]
set text [read \$handle]
close \$handle
foreach line [split \$text \n] {
    if {[regexp {^N (\S+) (\S+) (\S+) (\S+) } \$line -> x1 y1 x2 y2]} {
        grow [expr {min(\$x1, \$x2)}] [expr {min(\$y1, \$y2)}] [expr {max(\$x1, \$x2)}] [expr {max(\$y1, \$y2)}]
    } elseif {[regexp {^C \{[^\}]*\} (\S+) (\S+) \S+ \S+ \{name=(\S+)} \$line -> x y name]} {
        if {[string match "*hide_texts=true*" \$line]} {
            grow [expr {\$x - 40}] [expr {\$y - 40}] [expr {\$x + 40}] [expr {\$y + 40}]
        } else {
            regexp {Instance: (\S+) (\S+) (\S+) (\S+)} [xschem instance_bbox \$name] -> x1 y1 x2 y2
            grow \$x1 \$y1 \$x2 \$y2
        }
    } elseif {[regexp {^T \{([^\}]*)\} (\S+) (\S+) \S+ \S+ (\S+)} \$line -> words x y size]} {
        grow \$x \$y [expr {\$x + 50 * \$size * [string length \$words]}] [expr {\$y + 60 * \$size}]
    }
}
lassign \$box x1 y1 x2 y2
set margin 40
set x1 [expr {\$x1 - \$margin}]
set y1 [expr {\$y1 - \$margin}]
set x2 [expr {\$x2 + \$margin}]
set y2 [expr {\$y2 + \$margin}]
set width [expr {round(($scale) * (\$x2 - \$x1))}]
set height [expr {round(($scale) * (\$y2 - \$y1))}]
xschem print png {$png} \$width \$height \$x1 \$y1 \$x2 \$y2
exit
TCL

# Render on a white page under a private X server; PDK must name the kit, otherwise
# xschem stops on a dialog that nobody can close
export PDK=ihp-sg13g2
echo "schematic png: rendering $schematic"
xvfb-run -a -s "-screen 0 1920x1200x24" \
    xschem --rcfile "$rc" --preinit "set dark_colorscheme 0" --command "source {$script}" \
    "$schematic" > "$png.log" 2>&1 < /dev/null || true

if [[ ! -s "$png" ]]; then
    echo "schematic png: xschem wrote no picture (see $png.log)" >&2
    exit 1
fi
echo "wrote $png"
