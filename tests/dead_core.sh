#!/usr/bin/env bash
# Review R4: a bench must print no figure from a dead core. Applies the
# deliberate test bug tests/faults/core_held_dead.patch (VB held at VDD) to a
# copy of the project, runs the iq and noise benches there at typical, and
# fails if either prints its figure, or if a run cannot be made at all.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
git -C "$root" ls-files -z | (cd "$root" && xargs -0 cp --parents -t "$work")
cd "$work"
patch -p1 -s < tests/faults/core_held_dead.patch
grep -q '^XCORE VDD VSS VSS ENLB' spice/burl.spice || { echo "dead_core: the patch did not apply"; exit 1; }
make -s all
status=0
for pair in iq:iq_na noise:vn_uvrms; do
  bench=${pair%%:*}; figure=${pair##*:}
  out=$(signoff sim signoff/burl.toml "$bench" --corner tt 2>&1) || true
  echo "$out" | head -3
  # the run must have happened: its post script's verdict is in the log
  post_log=build/signoff/burl.sim.$bench/spec/$bench/tt/post.log
  [ -f "$post_log" ] || { echo "dead_core: $bench left no post log; the run did not happen"; status=1; continue; }
  if grep -q 'core dead' "$post_log" && ! echo "$out" | grep -q "$figure="; then
    echo "dead_core: $bench prints no $figure from a dead core: pass"
  else
    echo "dead_core: $bench printed $figure from a dead core, or gave another reason: FAIL"
    status=1
  fi
done
exit $status
