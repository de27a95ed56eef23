#!/bin/sh
set -e
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?the OpenROAD flow's FLOW_HOME is not set}"
export TMPDIR=/tmp
work=build/flow
rm -rf $work
mkdir -p $work

if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$PWD/$work" > $work/flow.log 2>&1; then
    tail -n 40 $work/flow.log
    echo "the flow failed; see $work/flow.log"
    exit 1
fi

if ! RESULTS=$work/results/ihp-sg13g2/bectrim_logic/base openroad -exit -no_init flow/slack.tcl > $work/slack.rpt 2>&1; then
    tail -n 20 $work/slack.rpt
    exit 1
fi
python3 flow/reports.py $work
