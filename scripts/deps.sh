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
# the layout tools (the op-amp's layout and sign-off): Magic, KLayout's
# Python module (the kit's DRC and LVS scripts) and the klayout binary
# (klayout-pex runs it); they come with the kit's tool set, not from
# Debian: their absence is an error with one line
if ! command -v magic >/dev/null 2>&1; then
    echo "deps: magic (the layout generator's tool) is not on PATH" >&2
    exit 1
fi
kpy="${PYTHON_EXE:-python3}"
if ! command -v klayout >/dev/null 2>&1 || ! "$kpy" -c 'import klayout.db' >/dev/null 2>&1; then
    echo "deps: KLayout (klayout on PATH and its Python module in $kpy) is missing: the kit's DRC and LVS need it" >&2
    exit 1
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
# klayout-pex (kpex), the parasitic extractor (prawn::extract): a Python
# 3.12 venv outside the repository (PRAWN_KPEX_VENV, else the user's
# cache); prawn::extract::venv finds it at the same place. kpex needs
# Python >= 3.12; this machine kind has it under pyenv (PRAWN_PY312
# overrides).
venv="${PRAWN_KPEX_VENV:-${XDG_CACHE_HOME:-$HOME/.cache}/prawn/kpex-venv}"
kpexver=0.6.12
# the installed version is read from its dist-info folder (pip show takes 0.7 s)
if [ ! -x "$venv/bin/kpex" ] || ! ls -d "$venv"/lib/python3*/site-packages/klayout_pex-$kpexver.dist-info >/dev/null 2>&1; then
    py=""
    for c in "${PRAWN_PY312:-}" /root/.pyenv/versions/3.12.1/bin/python python3.13 python3.12; do
        [ -n "$c" ] || continue
        if command -v "$c" >/dev/null 2>&1 && "$c" -c 'import sys, venv, ensurepip; sys.exit(sys.version_info < (3, 12))' 2>/dev/null; then py="$c"; break; fi
    done
    if [ -z "$py" ]; then
        echo "deps: klayout-pex needs Python >= 3.12 with venv (set PRAWN_PY312 to its interpreter)" >&2
        exit 1
    fi
    echo "deps: installing klayout-pex $kpexver into $venv"
    rm -rf "$venv"
    if ! { "$py" -m venv "$venv" && "$venv/bin/python" -m pip install -q "klayout-pex==$kpexver"; } >"${TMPDIR:-/tmp}/prawn-kpex-install.log" 2>&1; then
        rm -rf "$venv"
        echo "deps: klayout-pex install failed (log: ${TMPDIR:-/tmp}/prawn-kpex-install.log)" >&2
        exit 1
    fi
fi
