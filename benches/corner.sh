#!/bin/sh
# corner.sh CORNER DECK [SED-EXPRESSION...]: the deck at a corner of the locked limits, on stdout
corner=$1
deck=$2
shift 2
case $corner in
  tt) ;;
  ss) rescap=high; vdd=1.71; temp=125 ;;
  ff) rescap=low; vdd=1.89; temp=-40 ;;
  *) echo "corner.sh: unknown corner '$corner' (tt, ss, ff)" >&2; exit 2 ;;
esac
test -f "$deck" || { echo "corner.sh: no deck $deck" >&2; exit 2; }
if [ "$corner" = tt ]; then
  sed -e '' "$@" "$deck"
  exit
fi

# the kit's section for a process takes typical resistors and capacitors, so the corner's own
# resistor and capacitor files replace the deck's .lib line
kit='$PDK_ROOT/sky130A/libs.tech/combined'
header=$(mktemp) || exit 2
trap 'rm -f "$header"' EXIT
cat > "$header" <<END
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $kit/continuous/parameters_fet_$corner.spice
.include $kit/continuous/parameters_res_$rescap.spice
.include $kit/continuous/parameters_cap_$rescap.spice
.include $kit/continuous/models_global.spice
.include $kit/continuous/models_fet.spice
.include $kit/continuous/models_bjt.spice
.include $kit/continuous/models_diodes.spice
.include $kit/continuous/models_resistors.spice
.include $kit/continuous/models_capacitors.spice
.include $kit/corners/$corner.spice
.include $kit/corners/$corner/specialized_cells.spice
.include $kit/rescap/res_${rescap}__cap_${rescap}.spice
.include $kit/rescap/res_${rescap}__cap_${rescap}__lin.spice
END
grep -q '^\.lib .*sky130\.lib\.spice tt$' "$deck" || { echo "corner.sh: $deck has no kit .lib line at tt" >&2; exit 2; }
sed -e "/^\.lib .*sky130\.lib\.spice tt\$/{
r $header
d
}" -e "s/^\.param vdd=1\.8 *\$/.param vdd=$vdd/" -e "s/^\.temp 27\$/.temp $temp/" "$@" "$deck"
