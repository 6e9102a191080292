Row,Status
swing,met
