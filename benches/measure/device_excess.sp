* Device voltages: worst excess of any MOS terminal pair over its rating, whole transient
* needs device_save.sp before tran, the transient as the current plot, $ROOT, and numpy in
* the project's environment build/venv
* The expanded listing names every MOS of the simulated netlist with its nodes, and
* device_excess.py rates each by its kit kind against the waves; it deletes the raw file.
set filetype=binary
listing e > device_listing.txt
write device_waves.raw
shell $ROOT/build/venv/bin/python $ROOT/benches/measure/device_excess.py device_listing.txt device_waves.raw
