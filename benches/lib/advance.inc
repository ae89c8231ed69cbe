* ==============================================================================
* advance.inc   Runs a stopped transient on by one step
* ==============================================================================
* Takes the vector step; ngspice stops only on top-level nodes, so the
* benches poll inner nodes at this pace instead. A run that no longer
* advances (its end time reached) ends with an error.
let tbefore = time[length(time) - 1]
let tpoll = tbefore + step
set tpollv = "$&tpoll"
delete all
stop when time gt $tpollv
resume
let tafter = time[length(time) - 1]
if tafter le tbefore
  echo "error: the transient ended at $&tafter before the bench was done"
  quit 1
end
