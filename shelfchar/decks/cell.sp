* shelfchar ${title}
* models ${models_digest} netlist ${netlist_digest}
* measure ${measure}
.lib "${models}" ${section}
.temp ${temperature}
.option method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 noinit

* CELL
${subckt}
XDUT ${nodes} ${cell}

* SUPPLIES
${supplies}

* INPUTS
${inputs}

* LOAD
${loads}

.save time ${saves}
${control}
.end
