"""Phase-domain Adler model of the divider."""
