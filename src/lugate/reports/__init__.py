"""Report writers: each regenerates one markdown file in reports/ from measured data."""
