Model: the feedback delay deck cut off the slow falling step at ss
==================================================================

**What failed.** The lane bench at ss stopped in characterisation with "fbdelay at fd code 29,
offset step: no crossing found" (make lane CORNER=ss, 2026-12-20).

**Cause.** The model's fbdelay deck gave each fd code a 5 ns window, with the falling input step
at 2.75 ns. At ss the falling offset step of the present AF-CTLE settles more than 2 ns after the
input at the longest codes, so at codes 25 and up it had not crossed its midpoint when the window
ended.

**Fix.** The windows are 8 ns long, with the falling step at 4.5 ns. The ss lane run on the
mended deck then characterised and trained, and carried its bits with no error (make lane
CORNER=ss, 2026-12-20).
