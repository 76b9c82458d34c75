#!/bin/sh
# Stand-in simulator whose measurement section is cut off mid-number
cat <<'OUT'
Circuit: qcrit strike

  Measurements for Transient Analysis

qdep                =   6.0#!e-1
rail                =  1.2000
OUT
exit 0
