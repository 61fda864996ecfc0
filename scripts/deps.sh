#!/bin/sh
# Installs what PRAWN needs and is missing: Tcl 8.6 with tcllib, ngspice,
# gnuplot for the datasheet plots, xschem for the schematics. OpenVAF
# (the stage model's compiler) is no Debian package: its absence is an
# error with one line. The IHP SG13G2 kit under $PDK_ROOT
# is not installed here: its absence is an error with one line.
set -e
need=""
command -v tclsh >/dev/null 2>&1 || need="$need tcl"
# tclsh exits 0 after an error read from stdin, so the probe is a script file
probe=$(mktemp)
echo 'foreach p {cmdline fileutil json json::write math::fourier math::statistics report struct::matrix tcltest} { package require $p }' > "$probe"
tclsh "$probe" >/dev/null 2>&1 || need="$need tcllib"
rm -f "$probe"
command -v gnuplot >/dev/null 2>&1 || need="$need gnuplot-nox"
command -v ngspice >/dev/null 2>&1 || need="$need ngspice"
# the job runner keeps each run's CPU seconds with /usr/bin/time
[ -x /usr/bin/time ] || need="$need time"
# the views: schematics netlisted by xschem
command -v xschem >/dev/null 2>&1 || need="$need xschem"
if [ -n "$need" ]; then
    echo "deps: installing$need"
    if [ "$(id -u)" = 0 ]; then SUDO=""; else SUDO="sudo"; fi
    $SUDO apt-get update -qq
    DEBIAN_FRONTEND=noninteractive $SUDO apt-get install -y -qq $need >/dev/null
fi
if ! command -v openvaf >/dev/null 2>&1; then
    echo "deps: openvaf (the Verilog-A compiler for ngspice's OSDI) is not on PATH" >&2
    exit 1
fi
: "${PDK_ROOT:=/opt/pdk}"
if [ ! -f "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" ]; then
    echo "deps: IHP SG13G2 kit not found under PDK_ROOT=$PDK_ROOT" >&2
    exit 1
fi
