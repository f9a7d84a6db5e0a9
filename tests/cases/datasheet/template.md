# Made-up datasheet

<!-- generated: provenance -->

## Rows

<!-- generated: rows -->

## Stretch rows

<!-- generated: stretch -->
