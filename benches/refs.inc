* voltage plan, from the photoreceptor's DC sweep at every corner
* vrefp and vrefn are vmid +- dvr/2, so the modulator's window is vmid +- dvr
.param vlogv=0.73 vmid=1.185 dvr=0.35 vcmi=0.45 vocm=0.9 ibias=20n
