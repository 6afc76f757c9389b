* STATE CHECK
* Control lines, included in a bench's .control block with $state_nodes set. The operating point is compared
* with the end of a 20 us transient started from it, every stimulus held, and the largest difference over the
* nodes is printed as state_mv. gmin stepping can leave the core on a second solution, which a transient
* leaves within a few us (the schematic at ss, code 63, dark, with the photodiode node 12 mV low).
op
set state_opplot = $curplot
tran 50n 20u
let state_mv = 0
foreach node $state_nodes
  let state_op = {$state_opplot}.v($node)
  let state_end = v($node)[length(time) - 1]
  let state_dev = 1e3*abs(state_end - state_op)
  echo "state: v($node) $&state_op V at the operating point, $&state_end V after 20 us"
  if state_dev > state_mv
    let state_mv = state_dev
  end
end
echo "state_mv = $&state_mv"
