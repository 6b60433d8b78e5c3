.subckt biasref ibias vmid vdd vss
vmid vmid vss dc 0.6
* Keeps the pump's reference node defined when the pump is behavioural too.
rbias ibias vss 1meg
.ends biasref
