#!/usr/bin/env bash
# A stand-in for `klayout`, put in front on PATH by tests/test_drc_gate.py only: it runs the
# real KLayout ($STANDIN_REAL) with the same arguments, then, for the deck whose rule file
# name contains $STANDIN_DECK, damages what that deck did: STANDIN_MODE=exit makes it exit
# 139 (as a KLayout that crashed on exit), STANDIN_MODE=cut cuts its report to half its
# length (as a write that stopped). Every other call (`klayout -b -v`, other decks) is passed
# through unchanged.
"$STANDIN_REAL" "$@"
rc=$?
hit=0
report=""
for a in "$@"; do
  case "$a" in
    *"$STANDIN_DECK"*) hit=1 ;;
    report=*) report="${a#report=}" ;;
  esac
done
if [ "$hit" = 1 ] && [ -n "$STANDIN_DECK" ]; then
  if [ "$STANDIN_MODE" = exit ]; then
    exit 139
  elif [ "$STANDIN_MODE" = cut ]; then
    size=$(stat -c %s "$report")
    truncate -s $((size / 2)) "$report"
  fi
fi
exit $rc
