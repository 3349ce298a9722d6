# flow: a crossing's exception named one flop too many

**Seen.** In the SDC that the flow wrote back after synthesis (1_synth.sdc),
the bounded crossing of the watch's toggle (ref to fb, set_max_delay 5 ns and
no hold check) listed two startpoints: u_watch.tog, the ref-domain toggle,
and u_watch.tog_d, a flop of the fb domain.

**Cause.** The pattern `u_watch.tog*` matches every flop whose name begins
with tog. tog_d has no path to the toggle's synchroniser, so no path was
timed wrongly, but an exception wider than its reason is one slip away from
hiding a path.

**Fix.** Each exception in flow/hipq_ctrl.sdc names its registers up to the
'$' that the synthesis puts after a register's name (`u_watch.tog$*`,
`u_seq.rstn$*`, `u_count.cnt[*]$*`, ...). Read back from the flow's SDC,
every exception lists exactly the flops of its row in the logic's datasheet
("Clock domains and crossings"), and every path between the two clocks lies
in the path-delay group (none left timed as a synchronous path).
