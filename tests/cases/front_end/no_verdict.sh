#!/usr/bin/env bash
# ============================================================================
# no_verdict.sh    Stand-in for signoff that ends without a verdict
# ============================================================================

echo "lock      pass"
echo "drc       pass"
