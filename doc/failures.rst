=================
Design failures
=================

Each entry records a design failure met while building the lane: what failed,
its cause and its fix. Entries are added in the order they were met.

