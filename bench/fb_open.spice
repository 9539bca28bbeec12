* fb drives nothing outside the core
