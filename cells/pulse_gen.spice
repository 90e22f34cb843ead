* PLACEHOLDER: read /work/main/docs/conventions.md and /tmp/brief_common.md before writing this file (kit trap: MOS fingers must be <= 10 um wide, use ng; no ideal parts in cells; at most two ngspice runs at once).
