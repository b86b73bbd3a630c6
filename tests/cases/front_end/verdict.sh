#!/usr/bin/env bash
# ============================================================================
# verdict.sh    Stand-in for signoff that prints a verdict
# ============================================================================

echo "lock      pass"
echo "drc       pass"
echo "SIGNOFF OPEN"
