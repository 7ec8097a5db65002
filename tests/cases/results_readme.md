# project

## Results

<!-- results start -->
| Row | old table |
|---|---|
<!-- results end -->

## Use
