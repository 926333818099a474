# osc_post tests shared one scratch file

Two test cases ran `osc_post` and captured its stderr into the same file under the build folder.
Under `ctest -j` they ran side by side, and in one run a case read the other's messages and
failed.

Every run now writes its stderr to a file named after the process and a call counter, and the other
cases that write scratch files use names of their own. Five runs with `ctest -j4` passed in a row.
