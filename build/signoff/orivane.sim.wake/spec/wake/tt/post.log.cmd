cd /work/main && bash -e -o pipefail -c 'tclsh scripts/post_wake.tcl 28e9 10e-9 0.006324555'
