cd /work/main && bash -e -o pipefail -c 'tclsh scripts/post_sp.tcl'
