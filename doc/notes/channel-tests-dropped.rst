Channel tests dropped without a word
====================================

The top CMakeLists.txt added src/channel only when its CMakeLists.txt was there, so a clone
without it configured, built and passed with no channel test at all. The garbled-file case of
the measurement tests had the same weakness, since a case file that had gone missing was
refused as a read error and passed as if it had been garbled.

Fix: src/channel is added unconditionally, so a missing file stops the configure, and the
garbled-file case first checks that each of its files is there.
