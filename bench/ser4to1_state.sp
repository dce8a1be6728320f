* huadq serialiser load DC state
* ======================================================================
* ser4to1_state.sp : driver and ODT at rest with main and post low
* ======================================================================

.include ser4to1_state.param
.include ser4to1_driver.sp
.options num_threads=1

* The nodes between off fingers float, so the operating point needs the
* 1 Gohm shunts as well as the .nodeset levels of ser4to1_state.param.
* Without the shunts it failed gmin and source stepping at ff -40 C.
.options klu rshunt=1e9

Vdd     vdd 0 {vdd}
Vmain   main 0 0
Vpost   post 0 0

.control
op
print all > ser4to1_state.txt
rusage all
.endc

.end
