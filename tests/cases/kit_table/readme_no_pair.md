# agtile

## 4. Characterisation

No table is placed yet.

## 5. Device leakage
