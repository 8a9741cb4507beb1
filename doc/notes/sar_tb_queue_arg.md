# Icarus 13: a queue as a task's input crashes vvp

Seen: the logic bench's first build passed a `real` queue of inputs to a
task (`task automatic convert_each(input real v[$])`); vvp stopped with a
segmentation fault before its first line (exit -11), and benches/logic.py
failed for want of the closing line. A four-line module with the same task
crashed alike; a queue used in the module itself (push_back, pop_front,
foreach) ran.
Fix: tests/sar_tb.sv keeps the inputs in a queue of the module (`sweep`)
and the task reads it; the bench checks and fails as before.
