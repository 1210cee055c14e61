#!/usr/bin/env bash
# Review cases S1 and S2 (doc/design_review.rst): each deliberate test bug in tests/cases/review is
# applied to its own copy of the project under build/review/, and the macro bench runs on that
# copy at one corner. For each case the runner prints the bench's figures and the rows that it
# reports missed. Each run takes about half an hour of CPU, so the cases run outside CI:
#   make review-cases [CORNER=typical] [JOBS=5]
#   scripts/review_cases.sh [tests/cases/review/NAME.patch ...]   (default: every case)
set -euo pipefail
cd "$(dirname "$0")/.."
[ -f signoff/secalis.toml ] && [ -d tests/cases/review ] || { echo "not the Secalis project: $PWD"; exit 1; }
corner=${CORNER:-typical}
jobs=${JOBS:-5}
run_case() {
  local patch name dir
  patch=$(realpath "$1")
  name=$(basename "$patch" .patch)
  dir=build/review/$name
  rm -rf "$dir" "$dir.log"
  mkdir -p "$dir"
  tar --exclude=./build --exclude=./.git -cf - . | tar -C "$dir" -xf -
  if ! (cd "$dir" && patch -p1 --quiet < "$patch" && make -s netlists rtl generated) > "$dir.log" 2>&1; then
    echo "$name: the copy did not build, see $dir.log"
    return 1
  fi
  # the main job's bench run; signoff sim exits 1 when a row is missed, which is what a planted
  # bug should cause, and a run that printed no figures is caught below
  (cd "$dir" && make -s macro CORNER="$corner") >> "$dir.log" 2>&1 || true
}
export -f run_case
export corner

status=0
if [ $# -gt 0 ]; then cases=("$@"); else cases=(tests/cases/review/*.patch); fi
printf '%s\n' "${cases[@]}" | xargs -P "$jobs" -I{} bash -c 'run_case {}' || status=1

for patch in "${cases[@]}"; do
  name=$(basename "$patch" .patch)
  log=build/review/$name.log
  found=$(grep -m1 "^macro $corner: " "$log" 2>/dev/null || true)
  if [ -z "$found" ]; then
    echo "$name: no figures in $log"
    status=1
    continue
  fi
  missed=$(sed -n 's/^row \([a-z_]*\), missed.*/\1/p' "$log" | paste -sd ' ')
  echo "$name: ${found#macro $corner: }"
  echo "$name: rows missed: ${missed:-none}"
done
exit $status
