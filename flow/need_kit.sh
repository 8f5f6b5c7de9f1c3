#!/usr/bin/env bash
# Stops every make target before it starts when the kit is not the one we build for.
set -u
kit="${PDK_ROOT:-}/ihp-sg13g2"
if [ -z "${PDK_ROOT:-}" ]; then
  echo "nokit: PDK_ROOT is not set (expected a folder holding ihp-sg13g2)" >&2; exit 1
fi
for f in libs.tech/magic/ihp-sg13g2.magicrc \
         libs.tech/magic/ihp-sg13g2.tech \
         libs.tech/klayout/tech/drc/run_drc.py \
         libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json \
         libs.tech/klayout/tech/lvs/run_lvs.py \
         libs.tech/ngspice/.spiceinit \
         libs.tech/ngspice/models/cornerMOSlv.lib \
         libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds; do
  if [ ! -e "$kit/$f" ]; then
    echo "nokit: $kit/$f is missing: PDK_ROOT does not hold the ihp-sg13g2 kit" >&2; exit 1
  fi
done
if ! grep -q '^ *ihp-sg13g2' "$kit/libs.tech/magic/ihp-sg13g2.tech"; then
  echo "nokit: $kit/libs.tech/magic/ihp-sg13g2.tech does not name technology ihp-sg13g2" >&2; exit 1
fi
if [ -z "${PYTHON_EXE:-}" ] || ! "$PYTHON_EXE" -c 'import klayout.db' 2>/dev/null; then
  echo "nokit: PYTHON_EXE (${PYTHON_EXE:-unset}) has no klayout module for the kit's run_drc.py/run_lvs.py" >&2; exit 1
fi
exit 0
