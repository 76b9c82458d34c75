#!/bin/sh
# Stand-in simulator that prints nothing and exits 0
exit 0
