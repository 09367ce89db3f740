* Largest deviation, of either sign, of any 2 us average of the delivered branches (VB0 to VB5) and
* of the OTA tail copy (VTAIL) from its level before the run. The deck sets before_from and before_to
* (the reference window), and dip_from and dip_to, between which every 2 us window starting on a
* 0.5 us grid is read.
.control
* Every setting must be there, since a figure from a missing one would read zero.
let settings = $?before_from + $?before_to + $?dip_from + $?dip_to
if settings lt 4
  echo "Error: dip.spice needs before_from, before_to, dip_from and dip_to"
else
  let before0 = 0
  let before1 = 0
  let before2 = 0
  let before3 = 0
  let before4 = 0
  let before5 = 0
  let before6 = 0
  meas tran before0 avg i(VB0) from=$before_from to=$before_to
  meas tran before1 avg i(VB1) from=$before_from to=$before_to
  meas tran before2 avg i(VB2) from=$before_from to=$before_to
  meas tran before3 avg i(VB3) from=$before_from to=$before_to
  meas tran before4 avg i(VB4) from=$before_from to=$before_to
  meas tran before5 avg i(VB5) from=$before_from to=$before_to
  meas tran before6 avg i(VTAIL) from=$before_from to=$before_to

  * A measure that fails keeps the value it had, so each one starts at zero, and a zero voids the figure.
  let unread = (before0 eq 0) + (before1 eq 0) + (before2 eq 0) + (before3 eq 0) + (before4 eq 0)
  let unread = unread + (before5 eq 0) + (before6 eq 0)
  let stop_time = time[length(time) - 1]
  if $dip_to gt stop_time
    let unread = unread + 1
  end

  * The 2 us averages keep the switches' charge kicks of a few ns out of the figure.
  let background_dip_pct = 0
  let background_dip_signal = -1
  let background_dip_us = 0
  let window = 0
  let last_window = floor(($dip_to - $dip_from - 2u)/0.5u + 0.5)
  while window le last_window
    let from = $dip_from + window*0.5u
    let to = from + 2u
    let w0 = 0
    let w1 = 0
    let w2 = 0
    let w3 = 0
    let w4 = 0
    let w5 = 0
    let w6 = 0
    meas tran w0 avg i(VB0) from=$&from to=$&to
    meas tran w1 avg i(VB1) from=$&from to=$&to
    meas tran w2 avg i(VB2) from=$&from to=$&to
    meas tran w3 avg i(VB3) from=$&from to=$&to
    meas tran w4 avg i(VB4) from=$&from to=$&to
    meas tran w5 avg i(VB5) from=$&from to=$&to
    meas tran w6 avg i(VTAIL) from=$&from to=$&to
    let unread = unread + (w0 eq 0) + (w1 eq 0) + (w2 eq 0) + (w3 eq 0) + (w4 eq 0) + (w5 eq 0) + (w6 eq 0)
    let deviations = vector(7)
    let deviations[0] = 100*abs(w0/before0 - 1)
    let deviations[1] = 100*abs(w1/before1 - 1)
    let deviations[2] = 100*abs(w2/before2 - 1)
    let deviations[3] = 100*abs(w3/before3 - 1)
    let deviations[4] = 100*abs(w4/before4 - 1)
    let deviations[5] = 100*abs(w5/before5 - 1)
    let deviations[6] = 100*abs(w6/before6 - 1)
    let signal = 0
    while signal lt 7
      if deviations[signal] gt background_dip_pct
        let background_dip_pct = deviations[signal]
        let background_dip_signal = signal
        let background_dip_us = from*1e6
      end
      let signal = signal + 1
    end
    let window = window + 1
  end
  if unread eq 0
    print background_dip_pct
    print background_dip_signal
    print background_dip_us
  else
    echo "Error: dip.spice could not read $&unread averages, so background_dip_pct is void"
  end
end
.endc
