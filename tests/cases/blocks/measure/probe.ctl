* measurement
.control
echo "probe = 1"
.endc
