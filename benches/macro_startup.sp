* Gistral start-up of the whole drawn macro: supply ramp at the default trim code

* probe enable in the flat extraction of the macro
.control
set enable_probe = xdut.xstartup_enable
.endc

.include startup_body.spice

.end
