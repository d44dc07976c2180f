# test

```
  VREF --> [gt_bias] --> [gt_core] --> RFOUT
```
