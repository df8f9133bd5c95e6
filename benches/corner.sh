#!/bin/sh
# corner.sh CORNER DECK [SED-EXPRESSION...]: the deck at a corner of the locked limits, on stdout
corner=$1
deck=$2
shift 2
case $corner in
  tt) ;;
  ss) set -- -e 's/^\(\.lib .*\) tt$/\1 ss/' -e 's/^\.param vdd=1\.8 *$/.param vdd=1.71/' -e 's/^\.temp 27$/.temp 125/' "$@" ;;
  ff) set -- -e 's/^\(\.lib .*\) tt$/\1 ff/' -e 's/^\.param vdd=1\.8 *$/.param vdd=1.89/' -e 's/^\.temp 27$/.temp -40/' "$@" ;;
  *) echo "corner.sh: unknown corner '$corner' (tt, ss, ff)" >&2; exit 2 ;;
esac
test -f "$deck" || { echo "corner.sh: no deck $deck" >&2; exit 2; }
sed -e '' "$@" "$deck"
