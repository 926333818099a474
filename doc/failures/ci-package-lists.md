# CI waited eight minutes for the package lists

A clean-clone `.ci/run` on two processors printed its first build line eight minutes after it
started. `apt-get update` had held that long on the mirror, although cmake, g++ and make were
installed already, and the same command took 2 s a few minutes later.

`.ci/run` now asks dpkg first and fetches the lists and installs only when a package is missing. The
printed wall minutes now count from the script's start, so such a wait shows in them.
