* Gistral start-up: supply ramp at the default trim code

* probe enable in the macro's schematic top level
.control
set enable_probe = xdut.xstartup.enable
.endc

.include startup_body.spice

.end
