* Device voltages, first part: keep every node of the transient for device_excess.sp
* goes in .control before tran; device_excess.sp after it reads the waves
save all
