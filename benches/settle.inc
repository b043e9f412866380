* Hutloc settled run from the kick, included inside a bench's control block
* It runs to 25 ns, then on in 10 ns steps, up to the bench's settle_end, while the tank's peaks
* over the first and the last 2 ns of the last 15 ns, the window that post.py reads, differ by
* more than 0.5%: a rise across the window moves post.py's mean halves by less than it moves the
* ends. The bench makes stop and settle_end in the constant plot before its first run.
  delete all
  reset
  let stop = 25n
  stop when time > $&stop
  tran 1p $&settle_end 0 5p
  let creeping = 1
  while creeping
    let vdiff = v(x1.tankp) - v(x1.tankn)
    let window_start = (time ge (stop - 15n)) & (time lt (stop - 13n))
    let window_end = time ge (stop - 2n)
    let level_start = (vecmax(vdiff * window_start) - vecmin(vdiff * window_start)) / 2
    let level_end = (vecmax(vdiff * window_end) - vecmin(vdiff * window_end)) / 2
    let creeping = (abs(level_end - level_start) gt 5m * level_end) & (stop lt settle_end - 1n)
    if creeping
      let stop = stop + 10n
      delete all
      stop when time > $&stop
      resume
    end
  end
  let vdiff = v(x1.tankp) - v(x1.tankn)
