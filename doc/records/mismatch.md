# Mismatch record

Written by `make mismatch` from the tables that signoff sim leaves; do not edit.
