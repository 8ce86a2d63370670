"""reports/corners.md (placeholder while the corners run)."""
