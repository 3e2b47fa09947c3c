* ss header as signoff writes it, with the kit folder written as $PDK_ROOT
.include $PDK_ROOT/asap7/models/ngspice/7nm_SS.pm
.option seed=1
.temp 125
.param vdd=0.665
.param rfac=1.2
.param cfac=1.2
.param wl=1
.param vtsig=0.010
.param mm=0
