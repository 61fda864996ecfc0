# The op-amp generator's procs alone (::procsOnly), for tests/opamp_layout.test:
# two Metal4 shapes of different nets 0.2 um apart, under the 0.25 um
# the generator's routing record keeps (Mn.b 0.21 with room for Mn.e):
# the second is refused. ::generator names the generator's file.
set ::procsOnly 1
source $::generator
cellname create regdemo
load regdemo
opamp::reg m4 a {0 0 1 0.3}
opamp::reg m4 a {0 0.5 1 0.8}
opamp::reg m4 b {2 0.5 3 0.8}
opamp::reg m4 b {0 1.0 1 1.3}
save regdemo
