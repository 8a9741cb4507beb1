# Flow report: this OpenROAD's OpenSTA has scenes, not corners

Seen: the first flow/report.tcl read the slow, fast and typical Liberty in
one session and asked `sta::find_corner` for each corner's worst slack;
openroad (version 26Q2) stopped with `invalid command name
"sta::find_corner"`, and `report_power -corner typ` is no option of its
report_power (`-scene`). `report_worst_slack` takes no corner at all, so
in one session with the typical corner loaded the worst slack would not be
that of the slow and fast corners alone.
Fix: flow/report.tcl runs twice (LAGAZ_PART): timing with the slow and fast
corners only (`sta::worst_slack_scene [sta::find_scene C] max|min` for each,
`sta::worst_slack_cmd` for the worst of both), then power with the typical
corner only (`report_power -scene typ`). A slack over 1 us (no timed path)
stops the script.
Checked: the same session without the two `set_timing_derate` lines gave
1.165 and 0.107 ns of setup and hold slack against 1.086 and 0.091 ns with
them, so the derate is applied.
